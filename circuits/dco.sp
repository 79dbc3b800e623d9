* Banded ring DCO

.subckt dco vctl band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 en out vdd vss

* header
Nhdr vring vctl vdd vdd pmos_slvt l=20n nfin=55 $ slvt so that 0.35 V of gate drive leaves about 50 mV across it, Kv/f near 1 per volt

* enable buffer
Nenp enb en vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nenn enb en vss vss nmos_rvt l=20n nfin=3 $ kit INVx1

* ring, node a carries the fine bank
Np1 a c vring vdd pmos_rvt l=40n nfin=17 $ double length for flicker noise, width sets fmax
Nn1 a c vss vss nmos_rvt l=40n nfin=17 $ as Np1
Np2 out a vring vdd pmos_rvt l=40n nfin=17 $ as Np1
Nn2 out a vss vss nmos_rvt l=40n nfin=17 $ as Np1
Np3 c out stack vdd pmos_rvt l=40n nfin=34 $ twice Np1, in series with Np4
Np4 stack enb vring vdd pmos_rvt l=40n nfin=34 $ opens the pull-up while en is low
Nn3 c out vss vss nmos_rvt l=40n nfin=17 $ as Np1
Nn4 c enb vss vss nmos_rvt l=20n nfin=1 $ only holds c low while stopped

* coarse bank, band k switches 2^k units onto every ring node
* The bleed resistors hold an open switch's node near ground. Left floating, that node drifts for tens
* of ns after each band step and the frequency creeps by 0.04%.
Nbp0 bandb0 band0 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nbn0 bandb0 band0 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Cb0a a sw0a {1.45f*cfactor}
Nsw0a sw0a bandb0 vss vss nmos_rvt l=20n nfin=6 $ RC near 2 ps, same for every bit
Rbl0a sw0a vss {320k*rfactor}
Cb0o out sw0o {1.45f*cfactor}
Nsw0o sw0o bandb0 vss vss nmos_rvt l=20n nfin=6 $ as Nsw0a
Rbl0o sw0o vss {320k*rfactor}
Cb0c c sw0c {1.45f*cfactor}
Nsw0c sw0c bandb0 vss vss nmos_rvt l=20n nfin=6 $ as Nsw0a
Rbl0c sw0c vss {320k*rfactor}

Nbp1 bandb1 band1 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nbn1 bandb1 band1 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Cb1a a sw1a {2.9f*cfactor}
Nsw1a sw1a bandb1 vss vss nmos_rvt l=20n nfin=12 $ scaled with its capacitor
Rbl1a sw1a vss {160k*rfactor}
Cb1o out sw1o {2.9f*cfactor}
Nsw1o sw1o bandb1 vss vss nmos_rvt l=20n nfin=12 $ scaled with its capacitor
Rbl1o sw1o vss {160k*rfactor}
Cb1c c sw1c {2.9f*cfactor}
Nsw1c sw1c bandb1 vss vss nmos_rvt l=20n nfin=12 $ scaled with its capacitor
Rbl1c sw1c vss {160k*rfactor}

Nbp2 bandb2 band2 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nbn2 bandb2 band2 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Cb2a a sw2a {5.8f*cfactor}
Nsw2a sw2a bandb2 vss vss nmos_rvt l=20n nfin=24 $ scaled with its capacitor
Rbl2a sw2a vss {80k*rfactor}
Cb2o out sw2o {5.8f*cfactor}
Nsw2o sw2o bandb2 vss vss nmos_rvt l=20n nfin=24 $ scaled with its capacitor
Rbl2o sw2o vss {80k*rfactor}
Cb2c c sw2c {5.8f*cfactor}
Nsw2c sw2c bandb2 vss vss nmos_rvt l=20n nfin=24 $ scaled with its capacitor
Rbl2c sw2c vss {80k*rfactor}

Nbp3 bandb3 band3 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nbn3 bandb3 band3 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Cb3a a sw3a {11.6f*cfactor}
Nsw3a sw3a bandb3 vss vss nmos_rvt l=20n nfin=48 $ scaled with its capacitor
Rbl3a sw3a vss {40k*rfactor}
Cb3o out sw3o {11.6f*cfactor}
Nsw3o sw3o bandb3 vss vss nmos_rvt l=20n nfin=48 $ scaled with its capacitor
Rbl3o sw3o vss {40k*rfactor}
Cb3c c sw3c {11.6f*cfactor}
Nsw3c sw3c bandb3 vss vss nmos_rvt l=20n nfin=48 $ scaled with its capacitor
Rbl3c sw3c vss {40k*rfactor}

* fine bank on node a
* Each code net is driven by a second inverter scaled with its varactor. An INVx1 alone lets the code net
* of the upper bits ride on the ring swing, which shrinks their weight and breaks the carries.
Nfp0 fineb0 fine0 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn0 fineb0 fine0 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp0 code0 fineb0 vdd vdd pmos_rvt l=20n nfin=1 $ weaker than 3 per 16 so the low bits sag like the upper ones
Ndn0 code0 fineb0 vss vss nmos_rvt l=20n nfin=1 $ as Ndp0
Nvar0 code0 a code0 vss nmos_slvt l=20n nfin=1 $ unit, slvt inverts over most of the swing

Nfp1 fineb1 fine1 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn1 fineb1 fine1 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp1 code1 fineb1 vdd vdd pmos_rvt l=20n nfin=1 $ as Ndp0
Ndn1 code1 fineb1 vss vss nmos_rvt l=20n nfin=1 $ as Ndp0
Nvar1 code1 a code1 vss nmos_slvt l=20n nfin=2 $ 2 units

Nfp2 fineb2 fine2 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn2 fineb2 fine2 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp2 code2 fineb2 vdd vdd pmos_rvt l=20n nfin=1 $ as Ndp0
Ndn2 code2 fineb2 vss vss nmos_rvt l=20n nfin=1 $ as Ndp0
Nvar2 code2 a code2 vss nmos_slvt l=20n nfin=4 $ 4 units

Nfp3 fineb3 fine3 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn3 fineb3 fine3 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp3 code3 fineb3 vdd vdd pmos_rvt l=20n nfin=2 $ as Ndp0
Ndn3 code3 fineb3 vss vss nmos_rvt l=20n nfin=2 $ as Ndp0
Nvar3 code3 a code3 vss nmos_slvt l=20n nfin=8 $ 8 units

Nfp4 fineb4 fine4 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn4 fineb4 fine4 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp4 code4 fineb4 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins per 16 varactor fins from here up
Ndn4 code4 fineb4 vss vss nmos_rvt l=20n nfin=3 $ as Ndp4
Nvar4 code4 a code4 vss nmos_slvt l=20n nfin=16 $ 16 units

Nfp5 fineb5 fine5 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn5 fineb5 fine5 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp5 code5 fineb5 vdd vdd pmos_rvt l=20n nfin=6 $ 3 fins per 16 varactor fins
Ndn5 code5 fineb5 vss vss nmos_rvt l=20n nfin=6 $ as Ndp5
Nvar5 code5 a code5 vss nmos_slvt l=20n nfin=32 $ 32 units

Nfp6 fineb6 fine6 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn6 fineb6 fine6 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp6 code6 fineb6 vdd vdd pmos_rvt l=20n nfin=12 $ 3 fins per 16 varactor fins
Ndn6 code6 fineb6 vss vss nmos_rvt l=20n nfin=12 $ as Ndp6
Nvar6 code6 a code6 vss nmos_slvt l=20n nfin=64 $ 64 units

Nfp7 fineb7 fine7 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn7 fineb7 fine7 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp7 code7 fineb7 vdd vdd pmos_rvt l=20n nfin=24 $ 3 fins per 16 varactor fins
Ndn7 code7 fineb7 vss vss nmos_rvt l=20n nfin=24 $ as Ndp7
Nvar7 code7 a code7 vss nmos_slvt l=20n nfin=128 $ 128 units

Nfp8 fineb8 fine8 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn8 fineb8 fine8 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp8 code8 fineb8 vdd vdd pmos_rvt l=20n nfin=48 $ 3 fins per 16 varactor fins
Ndn8 code8 fineb8 vss vss nmos_rvt l=20n nfin=48 $ as Ndp8
Nvar8 code8 a code8 vss nmos_slvt l=20n nfin=256 $ 256 units

Nfp9 fineb9 fine9 vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1
Nfn9 fineb9 fine9 vss vss nmos_rvt l=20n nfin=3 $ kit INVx1
Ndp9 code9 fineb9 vdd vdd pmos_rvt l=20n nfin=96 $ 3 fins per 16 varactor fins
Ndn9 code9 fineb9 vss vss nmos_rvt l=20n nfin=96 $ as Ndp9
Nvar9 code9 a code9 vss nmos_slvt l=20n nfin=512 $ 512 units

* wire load
Cw_vring vring vss {0.15f*wire}
Cw_enb enb vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
Cw_c c vss {0.15f*wire}
Cw_stack stack vss {0.15f*wire}
Cw_bandb0 bandb0 vss {0.15f*wire}
Cw_bandb1 bandb1 vss {0.15f*wire}
Cw_bandb2 bandb2 vss {0.15f*wire}
Cw_bandb3 bandb3 vss {0.15f*wire}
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
Cw_fineb0 fineb0 vss {0.15f*wire}
Cw_fineb1 fineb1 vss {0.15f*wire}
Cw_fineb2 fineb2 vss {0.15f*wire}
Cw_fineb3 fineb3 vss {0.15f*wire}
Cw_fineb4 fineb4 vss {0.15f*wire}
Cw_fineb5 fineb5 vss {0.15f*wire}
Cw_fineb6 fineb6 vss {0.15f*wire}
Cw_fineb7 fineb7 vss {0.15f*wire}
Cw_fineb8 fineb8 vss {0.15f*wire}
Cw_fineb9 fineb9 vss {0.15f*wire}
Cw_code0 code0 vss {0.15f*wire}
Cw_code1 code1 vss {0.15f*wire}
Cw_code2 code2 vss {0.15f*wire}
Cw_code3 code3 vss {0.15f*wire}
Cw_code4 code4 vss {0.15f*wire}
Cw_code5 code5 vss {0.15f*wire}
Cw_code6 code6 vss {0.15f*wire}
Cw_code7 code7 vss {0.15f*wire}
Cw_code8 code8 vss {0.15f*wire}
Cw_code9 code9 vss {0.15f*wire}

.ends dco
