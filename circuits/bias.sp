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
Nmn_ref_sink_top vcm_drive ngate ref_sink_mid vss nmos_slvt l=20n nfin=2 $ 5 uA through the reference
Nmn_ref_sink_bottom ref_sink_mid ngate vss vss nmos_slvt l=20n nfin=2
Nmp_ref_top vcm_drive vcm ref_mid vdd pmos_rvt l=20n nfin=8 $ rvt for a Vsg near 0.35 V at 5 uA, which sets vcm; stacked for loop gain
Nmp_ref_bottom ref_mid vcm vdd vdd pmos_rvt l=20n nfin=8
Nmn_follow vdd vcm_drive vcm vss nmos_slvt l=20n nfin=16 $ wide for low output resistance and low Vgs
Nmn_vcm_sink_top vcm ngate vcm_sink_mid vss nmos_slvt l=20n nfin=12 $ 30 uA standing current, sets how much vcm can sink
Nmn_vcm_sink_bottom vcm_sink_mid ngate vss vss nmos_slvt l=20n nfin=12
Cvcm vcm vss {1p*cfactor}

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
Cw_ref_mid ref_mid vss {0.15f*wire}
Cw_vcm vcm vss {0.15f*wire}
Cw_vcm_sink_mid vcm_sink_mid vss {0.15f*wire}

.ends bias
