* Ring clock output buffer

.subckt outbuf in oe clk_out clk_fb vdd vss

* Restore the ring swing
Nmn_in inb in vss vss nmos_lvt l=20n nfin=4 $ lvt and 2:1 put the threshold at mid ring swing (0.29 V of 0.58 V at tt)
Nmp_in inb in vdd vdd pmos_rvt l=20n nfin=2 $ held weak so the threshold tracks the starved ring supply
Cw_inb inb vss {0.15f*wire}

* Drive the prescaler
Nmn_fb clk_fb inb vss vss nmos_rvt l=20n nfin=4 $ about 6 fins of prescaler gate, 4:3 offsets the slow rise of inb
Nmp_fb clk_fb inb vdd vdd pmos_rvt l=20n nfin=3 $ about 6 fins of prescaler gate
Cw_clk_fb clk_fb vss {0.15f*wire}

* Build the internal clock and its complement
Nmn_ck ck inb vss vss nmos_rvt l=20n nfin=5 $ 5:4 offsets the slow rise of inb
Nmp_ck ck inb vdd vdd pmos_rvt l=20n nfin=4 $ drives the NAND, the flop gates and the complement inverter
Cw_ck ck vss {0.15f*wire}
Nmn_ckb ckb ck vss vss nmos_rvt l=20n nfin=2 $ drives the flop gates only
Nmp_ckb ckb ck vdd vdd pmos_rvt l=20n nfin=2 $ balanced with the NMOS
Cw_ckb ckb vss {0.15f*wire}

* Buffer oe
Nmn_oe oeb oe vss vss nmos_rvt l=20n nfin=3 $ kit INVx1 size
Nmp_oe oeb oe vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1 size
Cw_oeb oeb vss {0.15f*wire}

* Time how long oe has been low
* The reset asserts about 1.4 ns after oe falls, later than the flop disables the gate at the
* slowest ring clock, so in operation it only confirms the flop. It releases within a few gates of oe rising.
Nmp_hold hold oeb vdd vdd pmos_rvt l=20n nfin=3 $ recharges the timing capacitor in tens of ps
Nmn_hold discharge oeb vss vss nmos_rvt l=20n nfin=1 $ current set by the resistor
Cw_discharge discharge vss {0.15f*wire}
Rhold hold discharge {500k*rfactor} $ 2 ns with its capacitor, over the 0.44 ns period at 2.25 GHz
Chold hold vss {4f*cfactor}
Cw_hold hold vss {0.15f*wire}
Nmn_late late hold vss vss nmos_rvt l=20n nfin=1 $ squares the slow timing edge
Nmp_late late hold vdd vdd pmos_rvt l=20n nfin=1 $ squares the slow timing edge
Cw_late late vss {0.15f*wire}
Nmn_lateb lateb late vss vss nmos_rvt l=20n nfin=1 $ drives one reset gate
Nmp_lateb lateb late vdd vdd pmos_rvt l=20n nfin=1 $ drives one reset gate
Cw_lateb lateb vss {0.15f*wire}

* Sample oe on the falling clock edge
* The master is open while ck is high and the slave while ck is low, so en moves only
* early in the low phase. A late master decision then has most of the low phase to resolve.
* ckb lags ck by one inverter, so at the rising edge the master opens before the slave NMOS
* shuts. The master path is slower, and the slave node moves under 25 mV at ff.
Nmn_tm oeb ck master vss nmos_rvt l=20n nfin=1 $ minimum transmission gate, slow data
Nmp_tm oeb ckb master vdd pmos_rvt l=20n nfin=1 $ minimum transmission gate, slow data
Cw_master master vss {0.15f*wire}
Nmn_mi masterb master vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate and the keeper
Nmp_mi masterb master vdd vdd pmos_rvt l=20n nfin=2 $ balanced with the NMOS
Cw_masterb masterb vss {0.15f*wire}
Nmn_mk masterk masterb vss vss nmos_rvt l=20n nfin=1 $ keeper, weaker than the input gate
Nmp_mk masterk masterb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weaker than the input gate
Cw_masterk masterk vss {0.15f*wire}
Nmn_tmk masterk ckb master vss nmos_rvt l=20n nfin=1 $ keeper path, conducts while ck is low
Nmp_tmk masterk ck master vdd pmos_rvt l=20n nfin=1 $ keeper path, conducts while ck is low
Nmn_ts masterb ckb slave vss nmos_rvt l=20n nfin=1 $ slave gate, open while ck is low
Nmp_ts masterb ck slave vdd pmos_rvt l=20n nfin=1 $ slave gate, open while ck is low
Cw_slave slave vss {0.15f*wire}
Nmn_si slaveb slave vss vss nmos_rvt l=20n nfin=2 $ drives the enable inverter and the keeper
Nmp_si slaveb slave vdd vdd pmos_rvt l=20n nfin=2 $ balanced with the NMOS
Cw_slaveb slaveb vss {0.15f*wire}
Nmn_sk slavek slaveb vss vss nmos_rvt l=20n nfin=1 $ keeper, weaker than the slave gate
Nmp_sk slavek slaveb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weaker than the slave gate
Cw_slavek slavek vss {0.15f*wire}
Nmn_tsk slavek ck slave vss nmos_rvt l=20n nfin=1 $ keeper path, conducts while ck is high
Nmp_tsk slavek ckb slave vdd pmos_rvt l=20n nfin=1 $ keeper path, conducts while ck is high

* Reset both latches to the disabled state
* Both stages are reset so that the gate starts closed in either phase of a stopped ring.
Nmp_rm master lateb vdd vdd pmos_rvt l=20n nfin=2 $ overrides the one-fin master keeper
Nmn_rs slave late vss vss nmos_rvt l=20n nfin=2 $ overrides the one-fin slave keeper

* Restore the enable polarity
Nmn_en en slaveb vss vss nmos_rvt l=20n nfin=2 $ drives one NAND input
Nmp_en en slaveb vdd vdd pmos_rvt l=20n nfin=2 $ balanced with the NMOS
Cw_en en vss {0.15f*wire}

* Gate the clock
Nmn_g1 gateb ck gstack vss nmos_rvt l=20n nfin=4 $ series pair at twice the fins to match the PMOS rise
Nmn_g2 gstack en vss vss nmos_rvt l=20n nfin=4 $ series pair at twice the fins to match the PMOS rise
Cw_gstack gstack vss {0.15f*wire}
Nmp_g1 gateb ck vdd vdd pmos_rvt l=20n nfin=3 $ lone pull-up on the falling clock edge, sized for duty cycle
Nmp_g2 gateb en vdd vdd pmos_rvt l=20n nfin=3 $ matches the clock input
Cw_gateb gateb vss {0.15f*wire}

* Taper into the clock tree
Nmn_d1 drive1 gateb vss vss nmos_rvt l=20n nfin=5 $ fanout of about 3 per stage
Nmp_d1 drive1 gateb vdd vdd pmos_rvt l=20n nfin=5 $ 1:1 here, trimmed for duty cycle
Cw_drive1 drive1 vss {0.15f*wire}
Nmn_d2 drive2 drive1 vss vss nmos_rvt l=20n nfin=12 $ fanout of about 3 per stage
Nmp_d2 drive2 drive1 vdd vdd pmos_rvt l=20n nfin=14 $ 7:6 evens rise and fall
Cw_drive2 drive2 vss {0.15f*wire}
Nmn_d3 clk_out drive2 vss vss nmos_rvt l=20n nfin=36 $ 30 fF clock tree in about 15 ps at tt
Nmp_d3 clk_out drive2 vdd vdd pmos_rvt l=20n nfin=40 $ about 10:9, trimmed for duty cycle
Cw_clk_out clk_out vss {0.15f*wire}

.ends outbuf
