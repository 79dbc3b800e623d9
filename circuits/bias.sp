* Bias generator

.subckt bias en vbn vcm vdd vss

* enable buffers
Nmp_en en_n en vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size input buffer
Nmn_en en_n en vss vss nmos_rvt l=20n nfin=3 $ INVx1 size input buffer
Nmp_en_on en_on en_n vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, feeds the start-up resistor
Nmn_en_on en_on en_n vss vss nmos_rvt l=20n nfin=3 $ INVx1 size

* beta multiplier
Nmp_core_a pgate pgate vdd vdd pmos_slvt l=40n nfin=4 $ slvt keeps Vsg + Vgs under 0.5 V at ss and -40 C
Nmp_core_b ngate pgate vdd vdd pmos_slvt l=40n nfin=4 $ matches Nmp_core_a
Nmn_core_a ngate ngate vss vss nmos_slvt l=40n nfin=2 $ unit side of the multiplier, moderate inversion at 5 uA
Nmn_core_b pgate ngate degen vss nmos_slvt l=40n nfin=16 $ eight times Nmn_core_a
Rdegen degen vss {18k*rfactor}

* start-up and shutdown
* The resistor keeps a fraction of a microampere flowing into ngate, so the zero-current state cannot hold.
Rstart en_on ngate {2meg*rfactor}
Nmn_off_core ngate en_n vss vss nmos_rvt l=20n nfin=1 $ pulls the core off, strong against Rstart
Nmn_off_vbn vbn en_n vss vss nmos_rvt l=20n nfin=1 $ holds vbn at vss while disabled

* vbn, five pump units of nmos_rvt l=40n nfin=1 at 1 uA each, under the cascode that the pump DAC repeats
Nmp_unit vbn pgate vdd vdd pmos_slvt l=40n nfin=4 $ mirrors 5 uA
Nmn_unit unit_drain vbn vss vss nmos_rvt l=40n nfin=5 $ five unit devices in parallel
Nmn_unit_cascode vbn vbn unit_drain vss nmos_slvt l=40n nfin=5 $ five cascode units, as on every DAC bit

* vcm, a PMOS Vsg below vdd, buffered by a follower in a shunt loop
Nmn_ref_sink vcm_drive ngate vss vss nmos_slvt l=40n nfin=2 $ 5 uA through the reference
Nmp_ref vcm_drive vcm vdd vdd pmos_rvt l=40n nfin=7 $ rvt for a Vsg near 0.35 V at 5 uA, which sets vcm; long for loop gain
Nmn_follow vdd vcm_drive vcm vss nmos_slvt l=20n nfin=16 $ wide for low output resistance and low Vgs
Nmn_vcm_sink vcm ngate vss vss nmos_slvt l=40n nfin=12 $ 30 uA standing current, sets how much vcm can sink
Cvcm vcm vss {1p*cfactor}

* wire load
Cw_en_n en_n vss {0.15f*wire}
Cw_en_on en_on vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
Cw_ngate ngate vss {0.15f*wire}
Cw_degen degen vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_unit_drain unit_drain vss {0.15f*wire}
Cw_vcm_drive vcm_drive vss {0.15f*wire}
Cw_vcm vcm vss {0.15f*wire}

.ends bias
