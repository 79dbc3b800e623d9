* Banded ring DCO

.subckt dco vctl band4 band3 band2 band1 band0 unit14 unit13 unit12 unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 fine5 fine4 fine3 fine2 fine1 fine0 en out vdd vss

* ring supply
* The fixed path carries part of the ring current. It gains strength when cold while the header loses it, which
* narrows the spread of Kv/f over temperature.
Nhdr vring vctl vdd vdd pmos_slvt l=20n nfin=68 $ with the fixed path, Kv/f near 1.0 per V at tt and the rest point
Nfix vring vss vdd vdd pmos_rvt l=20n nfin=25 $ always on and in strong inversion, sized with the header for the Kv/f spread

* enable buffer
Nenp enb en vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nenn enb en vss vss nmos_rvt l=20n nfin=3 $ kit INVx1

* ring, node a carries the fine bank
* Every stage device is a stack of two 20 nm gates, the kit's only length. Stacks of rvt devices needed 1.55 times
* the power for the same top frequency, so the stages are lvt. The ring's thermal phase noise falls with its
* power, and the jitter budget needs about 0.5 mW at 5 GHz.
Np1a a c ap vdd pmos_lvt l=20n nfin=86 $ stacked for flicker noise, width sets the power
Np1b ap c vring vdd pmos_lvt l=20n nfin=86
Nn1a a c an vss nmos_lvt l=20n nfin=86
Nn1b an c vss vss nmos_lvt l=20n nfin=86
Np2a out a outp vdd pmos_lvt l=20n nfin=86
Np2b outp a vring vdd pmos_lvt l=20n nfin=86
Nn2a out a outn vss nmos_lvt l=20n nfin=86
Nn2b outn a vss vss nmos_lvt l=20n nfin=86
Np3a c out cp vdd pmos_lvt l=20n nfin=172 $ twice Np1a, in series with Np4a
Np3b cp out stack vdd pmos_lvt l=20n nfin=172
Np4a stack enb stackp vdd pmos_lvt l=20n nfin=172 $ opens the pull-up while en is low
Np4b stackp enb vring vdd pmos_lvt l=20n nfin=172
Nn3a c out cn vss nmos_lvt l=20n nfin=86
Nn3b cn out vss vss nmos_lvt l=20n nfin=86
Nn4 c enb vss vss nmos_rvt l=20n nfin=2 $ only holds c low while stopped

* fixed load
Cfix_a a vss {2.25f*cfactor} $ more widens the top bands' overlap at ss, less raises fmax
Cfix_out out vss {2.25f*cfactor}
Cfix_c c vss {2.25f*cfactor}

* coarse bank, band k switches 2^k units onto every ring node
* The bleed resistors hold an open switch's node near ground. Left floating, that node drifts for tens
* of ns after each band step and the frequency creeps by 0.04%.
Nbp0 bandb0 band0 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nbn0 bandb0 band0 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Cb0a a sw0a {4.25f*cfactor} $ 31 units span the range over the corners with margin
Nsw0a sw0a bandb0 vss vss nmos_rvt l=20n nfin=20 $ RC near 2 ps, scaled with its capacitor in every bit
Rbl0a sw0a vss {96k*rfactor} $ 0.41 ns with its capacitor, in every bit
Cb0o out sw0o {4.25f*cfactor}
Nsw0o sw0o bandb0 vss vss nmos_rvt l=20n nfin=20
Rbl0o sw0o vss {96k*rfactor}
Cb0c c sw0c {4.25f*cfactor}
Nsw0c sw0c bandb0 vss vss nmos_rvt l=20n nfin=20
Rbl0c sw0c vss {96k*rfactor}

Nbp1 bandb1 band1 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nbn1 bandb1 band1 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Cb1a a sw1a {8.5f*cfactor}
Nsw1a sw1a bandb1 vss vss nmos_rvt l=20n nfin=40
Rbl1a sw1a vss {48k*rfactor}
Cb1o out sw1o {8.5f*cfactor}
Nsw1o sw1o bandb1 vss vss nmos_rvt l=20n nfin=40
Rbl1o sw1o vss {48k*rfactor}
Cb1c c sw1c {8.5f*cfactor}
Nsw1c sw1c bandb1 vss vss nmos_rvt l=20n nfin=40
Rbl1c sw1c vss {48k*rfactor}

Nbp2 bandb2 band2 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nbn2 bandb2 band2 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Cb2a a sw2a {17f*cfactor}
Nsw2a sw2a bandb2 vss vss nmos_rvt l=20n nfin=80
Rbl2a sw2a vss {24k*rfactor}
Cb2o out sw2o {17f*cfactor}
Nsw2o sw2o bandb2 vss vss nmos_rvt l=20n nfin=80
Rbl2o sw2o vss {24k*rfactor}
Cb2c c sw2c {17f*cfactor}
Nsw2c sw2c bandb2 vss vss nmos_rvt l=20n nfin=80
Rbl2c sw2c vss {24k*rfactor}

Nbp3 bandb3 band3 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nbn3 bandb3 band3 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Cb3a a sw3a {34f*cfactor}
Nsw3a sw3a bandb3 vss vss nmos_rvt l=20n nfin=160
Rbl3a sw3a vss {12k*rfactor}
Cb3o out sw3o {34f*cfactor}
Nsw3o sw3o bandb3 vss vss nmos_rvt l=20n nfin=160
Rbl3o sw3o vss {12k*rfactor}
Cb3c c sw3c {34f*cfactor}
Nsw3c sw3c bandb3 vss vss nmos_rvt l=20n nfin=160
Rbl3c sw3c vss {12k*rfactor}

Nbp4 bandb4 band4 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nbn4 bandb4 band4 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Cb4a a sw4a {68f*cfactor}
Nsw4a sw4a bandb4 vss vss nmos_rvt l=20n nfin=320
Rbl4a sw4a vss {6k*rfactor}
Cb4o out sw4o {68f*cfactor}
Nsw4o sw4o bandb4 vss vss nmos_rvt l=20n nfin=320
Rbl4o sw4o vss {6k*rfactor}
Cb4c c sw4c {68f*cfactor}
Nsw4c sw4c bandb4 vss vss nmos_rvt l=20n nfin=320
Rbl4c sw4c vss {6k*rfactor}

* fine bank on node a
* Bit k is a varactor of 4 * 2^k fins whose source and drain sit on code net k, and each of the 15 units is a
* varactor of 256 fins. Each code net has its own driver of a quarter of its varactor's fins, so every net sags
* by the same share of the ring swing and the weights stay binary at every corner. Unequal ratios broke the
* major carries at ss.
* Every port drives the same input inverter, and every input inverter drives 64 fins of gate: a unit's driver,
* or a bit's driver and a pad of gate capacitors for the rest. The code nets then change together, so a major
* carry moves the phase by a few hundredths of an LSB at most. A taper of four stages gave sharper edges, but its
* inner nets switched within a few ps and stopped the osc bench with "Timestep too small".
Nfp0 fineb0 fine0 vdd vdd pmos_rvt l=20n nfin=7 $ 7 to 6 fins balance the code nets' rise and fall, in every bit and unit
Nfn0 fineb0 fine0 vss vss nmos_rvt l=20n nfin=6
Ndp0 code0 fineb0 vdd vdd pmos_rvt l=20n nfin=1 $ a quarter of its varactor, in every bit and unit
Ndn0 code0 fineb0 vss vss nmos_rvt l=20n nfin=1
Npadp0 vdd fineb0 vdd vdd pmos_rvt l=20n nfin=63 $ with the driver, the 64 fins of a unit's driver
Npadn0 vss fineb0 vss vss nmos_rvt l=20n nfin=63
Nvar0 code0 a code0 vss nmos_slvt l=20n nfin=4 $ one LSB, slvt inverts over most of the swing

Nfp1 fineb1 fine1 vdd vdd pmos_rvt l=20n nfin=7
Nfn1 fineb1 fine1 vss vss nmos_rvt l=20n nfin=6
Ndp1 code1 fineb1 vdd vdd pmos_rvt l=20n nfin=2
Ndn1 code1 fineb1 vss vss nmos_rvt l=20n nfin=2
Npadp1 vdd fineb1 vdd vdd pmos_rvt l=20n nfin=62
Npadn1 vss fineb1 vss vss nmos_rvt l=20n nfin=62
Nvar1 code1 a code1 vss nmos_slvt l=20n nfin=8

Nfp2 fineb2 fine2 vdd vdd pmos_rvt l=20n nfin=7
Nfn2 fineb2 fine2 vss vss nmos_rvt l=20n nfin=6
Ndp2 code2 fineb2 vdd vdd pmos_rvt l=20n nfin=4
Ndn2 code2 fineb2 vss vss nmos_rvt l=20n nfin=4
Npadp2 vdd fineb2 vdd vdd pmos_rvt l=20n nfin=60
Npadn2 vss fineb2 vss vss nmos_rvt l=20n nfin=60
Nvar2 code2 a code2 vss nmos_slvt l=20n nfin=16

Nfp3 fineb3 fine3 vdd vdd pmos_rvt l=20n nfin=7
Nfn3 fineb3 fine3 vss vss nmos_rvt l=20n nfin=6
Ndp3 code3 fineb3 vdd vdd pmos_rvt l=20n nfin=8
Ndn3 code3 fineb3 vss vss nmos_rvt l=20n nfin=8
Npadp3 vdd fineb3 vdd vdd pmos_rvt l=20n nfin=56
Npadn3 vss fineb3 vss vss nmos_rvt l=20n nfin=56
Nvar3 code3 a code3 vss nmos_slvt l=20n nfin=32

Nfp4 fineb4 fine4 vdd vdd pmos_rvt l=20n nfin=7
Nfn4 fineb4 fine4 vss vss nmos_rvt l=20n nfin=6
Ndp4 code4 fineb4 vdd vdd pmos_rvt l=20n nfin=16
Ndn4 code4 fineb4 vss vss nmos_rvt l=20n nfin=16
Npadp4 vdd fineb4 vdd vdd pmos_rvt l=20n nfin=48
Npadn4 vss fineb4 vss vss nmos_rvt l=20n nfin=48
Nvar4 code4 a code4 vss nmos_slvt l=20n nfin=64

Nfp5 fineb5 fine5 vdd vdd pmos_rvt l=20n nfin=7
Nfn5 fineb5 fine5 vss vss nmos_rvt l=20n nfin=6
Ndp5 code5 fineb5 vdd vdd pmos_rvt l=20n nfin=32
Ndn5 code5 fineb5 vss vss nmos_rvt l=20n nfin=32
Npadp5 vdd fineb5 vdd vdd pmos_rvt l=20n nfin=32
Npadn5 vss fineb5 vss vss nmos_rvt l=20n nfin=32
Nvar5 code5 a code5 vss nmos_slvt l=20n nfin=128

Nup0 unitb0 unit0 vdd vdd pmos_rvt l=20n nfin=7
Nun0 unitb0 unit0 vss vss nmos_rvt l=20n nfin=6
Ndpu0 ucode0 unitb0 vdd vdd pmos_rvt l=20n nfin=64
Ndnu0 ucode0 unitb0 vss vss nmos_rvt l=20n nfin=64
Nvaru0 ucode0 a ucode0 vss nmos_slvt l=20n nfin=256 $ 64 LSB

Nup1 unitb1 unit1 vdd vdd pmos_rvt l=20n nfin=7
Nun1 unitb1 unit1 vss vss nmos_rvt l=20n nfin=6
Ndpu1 ucode1 unitb1 vdd vdd pmos_rvt l=20n nfin=64
Ndnu1 ucode1 unitb1 vss vss nmos_rvt l=20n nfin=64
Nvaru1 ucode1 a ucode1 vss nmos_slvt l=20n nfin=256

Nup2 unitb2 unit2 vdd vdd pmos_rvt l=20n nfin=7
Nun2 unitb2 unit2 vss vss nmos_rvt l=20n nfin=6
Ndpu2 ucode2 unitb2 vdd vdd pmos_rvt l=20n nfin=64
Ndnu2 ucode2 unitb2 vss vss nmos_rvt l=20n nfin=64
Nvaru2 ucode2 a ucode2 vss nmos_slvt l=20n nfin=256

Nup3 unitb3 unit3 vdd vdd pmos_rvt l=20n nfin=7
Nun3 unitb3 unit3 vss vss nmos_rvt l=20n nfin=6
Ndpu3 ucode3 unitb3 vdd vdd pmos_rvt l=20n nfin=64
Ndnu3 ucode3 unitb3 vss vss nmos_rvt l=20n nfin=64
Nvaru3 ucode3 a ucode3 vss nmos_slvt l=20n nfin=256

Nup4 unitb4 unit4 vdd vdd pmos_rvt l=20n nfin=7
Nun4 unitb4 unit4 vss vss nmos_rvt l=20n nfin=6
Ndpu4 ucode4 unitb4 vdd vdd pmos_rvt l=20n nfin=64
Ndnu4 ucode4 unitb4 vss vss nmos_rvt l=20n nfin=64
Nvaru4 ucode4 a ucode4 vss nmos_slvt l=20n nfin=256

Nup5 unitb5 unit5 vdd vdd pmos_rvt l=20n nfin=7
Nun5 unitb5 unit5 vss vss nmos_rvt l=20n nfin=6
Ndpu5 ucode5 unitb5 vdd vdd pmos_rvt l=20n nfin=64
Ndnu5 ucode5 unitb5 vss vss nmos_rvt l=20n nfin=64
Nvaru5 ucode5 a ucode5 vss nmos_slvt l=20n nfin=256

Nup6 unitb6 unit6 vdd vdd pmos_rvt l=20n nfin=7
Nun6 unitb6 unit6 vss vss nmos_rvt l=20n nfin=6
Ndpu6 ucode6 unitb6 vdd vdd pmos_rvt l=20n nfin=64
Ndnu6 ucode6 unitb6 vss vss nmos_rvt l=20n nfin=64
Nvaru6 ucode6 a ucode6 vss nmos_slvt l=20n nfin=256

Nup7 unitb7 unit7 vdd vdd pmos_rvt l=20n nfin=7
Nun7 unitb7 unit7 vss vss nmos_rvt l=20n nfin=6
Ndpu7 ucode7 unitb7 vdd vdd pmos_rvt l=20n nfin=64
Ndnu7 ucode7 unitb7 vss vss nmos_rvt l=20n nfin=64
Nvaru7 ucode7 a ucode7 vss nmos_slvt l=20n nfin=256

Nup8 unitb8 unit8 vdd vdd pmos_rvt l=20n nfin=7
Nun8 unitb8 unit8 vss vss nmos_rvt l=20n nfin=6
Ndpu8 ucode8 unitb8 vdd vdd pmos_rvt l=20n nfin=64
Ndnu8 ucode8 unitb8 vss vss nmos_rvt l=20n nfin=64
Nvaru8 ucode8 a ucode8 vss nmos_slvt l=20n nfin=256

Nup9 unitb9 unit9 vdd vdd pmos_rvt l=20n nfin=7
Nun9 unitb9 unit9 vss vss nmos_rvt l=20n nfin=6
Ndpu9 ucode9 unitb9 vdd vdd pmos_rvt l=20n nfin=64
Ndnu9 ucode9 unitb9 vss vss nmos_rvt l=20n nfin=64
Nvaru9 ucode9 a ucode9 vss nmos_slvt l=20n nfin=256

Nup10 unitb10 unit10 vdd vdd pmos_rvt l=20n nfin=7
Nun10 unitb10 unit10 vss vss nmos_rvt l=20n nfin=6
Ndpu10 ucode10 unitb10 vdd vdd pmos_rvt l=20n nfin=64
Ndnu10 ucode10 unitb10 vss vss nmos_rvt l=20n nfin=64
Nvaru10 ucode10 a ucode10 vss nmos_slvt l=20n nfin=256

Nup11 unitb11 unit11 vdd vdd pmos_rvt l=20n nfin=7
Nun11 unitb11 unit11 vss vss nmos_rvt l=20n nfin=6
Ndpu11 ucode11 unitb11 vdd vdd pmos_rvt l=20n nfin=64
Ndnu11 ucode11 unitb11 vss vss nmos_rvt l=20n nfin=64
Nvaru11 ucode11 a ucode11 vss nmos_slvt l=20n nfin=256

Nup12 unitb12 unit12 vdd vdd pmos_rvt l=20n nfin=7
Nun12 unitb12 unit12 vss vss nmos_rvt l=20n nfin=6
Ndpu12 ucode12 unitb12 vdd vdd pmos_rvt l=20n nfin=64
Ndnu12 ucode12 unitb12 vss vss nmos_rvt l=20n nfin=64
Nvaru12 ucode12 a ucode12 vss nmos_slvt l=20n nfin=256

Nup13 unitb13 unit13 vdd vdd pmos_rvt l=20n nfin=7
Nun13 unitb13 unit13 vss vss nmos_rvt l=20n nfin=6
Ndpu13 ucode13 unitb13 vdd vdd pmos_rvt l=20n nfin=64
Ndnu13 ucode13 unitb13 vss vss nmos_rvt l=20n nfin=64
Nvaru13 ucode13 a ucode13 vss nmos_slvt l=20n nfin=256

Nup14 unitb14 unit14 vdd vdd pmos_rvt l=20n nfin=7
Nun14 unitb14 unit14 vss vss nmos_rvt l=20n nfin=6
Ndpu14 ucode14 unitb14 vdd vdd pmos_rvt l=20n nfin=64
Ndnu14 ucode14 unitb14 vss vss nmos_rvt l=20n nfin=64
Nvaru14 ucode14 a ucode14 vss nmos_slvt l=20n nfin=256

* wire load
Cw_vring vring vss {0.15f*wire}
Cw_enb enb vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
Cw_c c vss {0.15f*wire}
Cw_ap ap vss {0.15f*wire}
Cw_an an vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_cp cp vss {0.15f*wire}
Cw_stackp stackp vss {0.15f*wire}
Cw_cn cn vss {0.15f*wire}
Cw_stack stack vss {0.15f*wire}
Cw_bandb0 bandb0 vss {0.15f*wire}
Cw_bandb1 bandb1 vss {0.15f*wire}
Cw_bandb2 bandb2 vss {0.15f*wire}
Cw_bandb3 bandb3 vss {0.15f*wire}
Cw_bandb4 bandb4 vss {0.15f*wire}
Cw_sw0a sw0a vss {0.15f*wire}
Cw_sw0o sw0o vss {0.15f*wire}
Cw_sw0c sw0c vss {0.15f*wire}
Cw_sw1a sw1a vss {0.15f*wire}
Cw_sw1o sw1o vss {0.15f*wire}
Cw_sw1c sw1c vss {0.15f*wire}
Cw_sw2a sw2a vss {0.15f*wire}
Cw_sw2o sw2o vss {0.15f*wire}
Cw_sw2c sw2c vss {0.15f*wire}
Cw_sw3a sw3a vss {0.15f*wire}
Cw_sw3o sw3o vss {0.15f*wire}
Cw_sw3c sw3c vss {0.15f*wire}
Cw_sw4a sw4a vss {0.15f*wire}
Cw_sw4o sw4o vss {0.15f*wire}
Cw_sw4c sw4c vss {0.15f*wire}
Cw_fineb0 fineb0 vss {0.15f*wire}
Cw_code0 code0 vss {0.15f*wire}
Cw_fineb1 fineb1 vss {0.15f*wire}
Cw_code1 code1 vss {0.15f*wire}
Cw_fineb2 fineb2 vss {0.15f*wire}
Cw_code2 code2 vss {0.15f*wire}
Cw_fineb3 fineb3 vss {0.15f*wire}
Cw_code3 code3 vss {0.15f*wire}
Cw_fineb4 fineb4 vss {0.15f*wire}
Cw_code4 code4 vss {0.15f*wire}
Cw_fineb5 fineb5 vss {0.15f*wire}
Cw_code5 code5 vss {0.15f*wire}
Cw_unitb0 unitb0 vss {0.15f*wire}
Cw_ucode0 ucode0 vss {0.15f*wire}
Cw_unitb1 unitb1 vss {0.15f*wire}
Cw_ucode1 ucode1 vss {0.15f*wire}
Cw_unitb2 unitb2 vss {0.15f*wire}
Cw_ucode2 ucode2 vss {0.15f*wire}
Cw_unitb3 unitb3 vss {0.15f*wire}
Cw_ucode3 ucode3 vss {0.15f*wire}
Cw_unitb4 unitb4 vss {0.15f*wire}
Cw_ucode4 ucode4 vss {0.15f*wire}
Cw_unitb5 unitb5 vss {0.15f*wire}
Cw_ucode5 ucode5 vss {0.15f*wire}
Cw_unitb6 unitb6 vss {0.15f*wire}
Cw_ucode6 ucode6 vss {0.15f*wire}
Cw_unitb7 unitb7 vss {0.15f*wire}
Cw_ucode7 ucode7 vss {0.15f*wire}
Cw_unitb8 unitb8 vss {0.15f*wire}
Cw_ucode8 ucode8 vss {0.15f*wire}
Cw_unitb9 unitb9 vss {0.15f*wire}
Cw_ucode9 ucode9 vss {0.15f*wire}
Cw_unitb10 unitb10 vss {0.15f*wire}
Cw_ucode10 ucode10 vss {0.15f*wire}
Cw_unitb11 unitb11 vss {0.15f*wire}
Cw_ucode11 ucode11 vss {0.15f*wire}
Cw_unitb12 unitb12 vss {0.15f*wire}
Cw_ucode12 ucode12 vss {0.15f*wire}
Cw_unitb13 unitb13 vss {0.15f*wire}
Cw_ucode13 ucode13 vss {0.15f*wire}
Cw_unitb14 unitb14 vss {0.15f*wire}
Cw_ucode14 ucode14 vss {0.15f*wire}

.ends dco
