* Bias generator

.subckt bias en vbn vcm vdd vss

* enable buffers
Nmp_en en_n en vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size input buffer
Nmn_en en_n en vss vss nmos_rvt l=20n nfin=3 $ INVx1 size input buffer
Nmp_en_on en_on en_n vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, feeds the start-up resistor
Nmn_en_on en_on en_n vss vss nmos_rvt l=20n nfin=3 $ INVx1 size

* beta multiplier
* Every long device is a stack of two 20 nm gates, top gate at the drain.
Nmp_core_a_top pgate pgate mp_core_a_mid vdd pmos_slvt l=20n nfin=4 $ slvt keeps Vsg + Vgs under 0.5 V at ss and -40 C
Nmp_core_a_bottom mp_core_a_mid pgate vdd vdd pmos_slvt l=20n nfin=4
Nmp_core_b_top ngate pgate mp_core_b_mid vdd pmos_slvt l=20n nfin=4 $ matches Nmp_core_a
Nmp_core_b_bottom mp_core_b_mid pgate vdd vdd pmos_slvt l=20n nfin=4
Nmn_core_a_top ngate ngate mn_core_a_mid vss nmos_slvt l=20n nfin=2 $ unit side of the multiplier, moderate inversion at 5 uA
Nmn_core_a_bottom mn_core_a_mid ngate vss vss nmos_slvt l=20n nfin=2
Nmn_core_b_top pgate ngate mn_core_b_mid vss nmos_slvt l=20n nfin=16 $ eight times Nmn_core_a
Nmn_core_b_bottom mn_core_b_mid ngate degen vss nmos_slvt l=20n nfin=16
Rdegen degen vss {20k*rfactor}

* start-up and shutdown
* The resistor keeps a fraction of a microampere flowing into ngate, so the zero-current state cannot hold.
Rstart en_on ngate {2meg*rfactor}
Nmn_off_core ngate en_n vss vss nmos_rvt l=20n nfin=1 $ pulls the core off, strong against Rstart
Nmn_off_vbn vbn en_n vss vss nmos_rvt l=20n nfin=1 $ holds vbn at vss while disabled

* vbn, five pump units at 1 uA each under the cascode that the pump DAC repeats
Nmp_unit_top vbn pgate mp_unit_mid vdd pmos_slvt l=20n nfin=4 $ mirrors 5 uA
Nmp_unit_bottom mp_unit_mid pgate vdd vdd pmos_slvt l=20n nfin=4
Nmn_cascode_top vbn vbn cascode_mid vss nmos_slvt l=20n nfin=5 $ five cascode units, as on every DAC bit
Nmn_cascode_bottom cascode_mid vbn unit_drain vss nmos_slvt l=20n nfin=5
Nmn_unit_top unit_drain vbn unit_mid vss nmos_rvt l=20n nfin=5 $ five unit devices in parallel
Nmn_unit_bottom unit_mid vbn vss vss nmos_rvt l=20n nfin=5

* vcm, a PMOS Vsg below vdd, buffered by a follower in a shunt loop
* The reference runs at four core currents to lower its own noise, which sets the floor on vcm once ngate is filtered.
Nmn_ref_sink_top vcm_drive ngate_quiet ref_sink_mid vss nmos_slvt l=20n nfin=64 $ four times Nmn_core_b with a quarter of its resistor, 20 uA
Nmn_ref_sink_bottom ref_sink_mid ngate_quiet ref_degen vss nmos_slvt l=20n nfin=64
Rref_degen ref_degen vss {5k*rfactor}
Nmp_ref_top vcm_drive vcm ref_mid vdd pmos_rvt l=20n nfin=32 $ rvt for a Vsg near 0.35 V, which sets vcm
Nmp_ref_bottom ref_mid vcm vdd vdd pmos_rvt l=20n nfin=32
Nmn_follow vdd vcm_drive vcm vss nmos_slvt l=20n nfin=16 $ wide for low output resistance and low Vgs
Nmn_vcm_sink_top vcm ngate_quiet vcm_sink_mid vss nmos_slvt l=20n nfin=12 $ 30 uA standing current, sets how much vcm can sink
Nmn_vcm_sink_bottom vcm_sink_mid ngate_quiet vss vss nmos_slvt l=20n nfin=12
Cvcm vcm vss {1p*cfactor}

* filtered gate of the vcm sinks, corner 8 kHz
* A 1 MOhm, 0.5 pF filter would add more noise at 1 MHz than it removes, so both values are large.
Rfilter ngate ngate_quiet {10meg*rfactor}
Cfilter ngate_quiet vss {2p*cfactor}

* precharge of the filter during the bias wait
* An eightfold copy of the core's diode charges Cfilter, because ngate itself cannot start the core with 2 pF on it.
* The switches form a tee whose middle is held at ngate afterwards, so the open switch next to the filter has no
* voltage across it and cannot leak through 10 MOhm.
Nmp_copy_top copy_mid pgate vdd vdd pmos_slvt l=20n nfin=32 $ eight times Nmp_core_b
Nmp_copy_bottom copy_source pgate copy_mid vdd pmos_slvt l=20n nfin=32
Nmp_copy_switch ngate_copy copy_gate copy_source vdd pmos_slvt l=20n nfin=32
Nmn_copy_top ngate_copy ngate_copy copy_diode_mid vss nmos_slvt l=20n nfin=15 $ 15 rather than 16 fins centres the copy on ngate over the corners
Nmn_copy_bottom copy_diode_mid ngate_copy vss vss nmos_slvt l=20n nfin=15
Nmn_bypass_copy ngate_copy bypass bypass_mid vss nmos_slvt l=20n nfin=16
Nmn_bypass_quiet bypass_mid bypass ngate_quiet vss nmos_slvt l=20n nfin=16
Nmn_hold bypass_mid bypass_n ngate vss nmos_slvt l=20n nfin=2

* The copy turns off over about 20 ns after the bypass opens; a sharp edge kicks pgate and vbn by 7 mV.
Rcopy_gate bypass_n copy_gate {2meg*rfactor}
Ccopy_gate copy_gate vss {10f*cfactor}

* bypass timing, from en through an RC delay
Rdelay en_on delay {750k*rfactor}
Cdelay delay vss {100f*cfactor}
Nmn_delay_reset delay en_n vss vss nmos_rvt l=20n nfin=1 $ empties the delay at once while disabled
Nmp_bypass bypass delay vdd vdd pmos_rvt l=20n nfin=1
Nmn_bypass bypass delay vss vss nmos_rvt l=20n nfin=1
Nmp_bypass_n bypass_n bypass vdd vdd pmos_rvt l=20n nfin=1
Nmn_bypass_n bypass_n bypass vss vss nmos_rvt l=20n nfin=1

* wire load
Cw_en_n en_n vss {0.15f*wire}
Cw_en_on en_on vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
Cw_ngate ngate vss {0.15f*wire}
Cw_degen degen vss {0.15f*wire}
Cw_mp_core_a_mid mp_core_a_mid vss {0.15f*wire}
Cw_mp_core_b_mid mp_core_b_mid vss {0.15f*wire}
Cw_mn_core_a_mid mn_core_a_mid vss {0.15f*wire}
Cw_mn_core_b_mid mn_core_b_mid vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_mp_unit_mid mp_unit_mid vss {0.15f*wire}
Cw_cascode_mid cascode_mid vss {0.15f*wire}
Cw_unit_drain unit_drain vss {0.15f*wire}
Cw_unit_mid unit_mid vss {0.15f*wire}
Cw_vcm_drive vcm_drive vss {0.15f*wire}
Cw_ref_sink_mid ref_sink_mid vss {0.15f*wire}
Cw_ref_degen ref_degen vss {0.15f*wire}
Cw_ref_mid ref_mid vss {0.15f*wire}
Cw_vcm vcm vss {0.15f*wire}
Cw_vcm_sink_mid vcm_sink_mid vss {0.15f*wire}
Cw_ngate_quiet ngate_quiet vss {0.15f*wire}
Cw_copy_mid copy_mid vss {0.15f*wire}
Cw_copy_source copy_source vss {0.15f*wire}
Cw_copy_gate copy_gate vss {0.15f*wire}
Cw_ngate_copy ngate_copy vss {0.15f*wire}
Cw_copy_diode_mid copy_diode_mid vss {0.15f*wire}
Cw_bypass_mid bypass_mid vss {0.15f*wire}
Cw_delay delay vss {0.15f*wire}
Cw_bypass bypass vss {0.15f*wire}
Cw_bypass_n bypass_n vss {0.15f*wire}

.ends bias
