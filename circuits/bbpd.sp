* Bang-bang phase sampler

.subckt bbpd ref div early vdd vss

* input buffers
Nmp_ref refb ref vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, same load on ref as the PFD
Nmn_ref refb ref vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_div divb div vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, same load on div as the PFD
Nmn_div divb div vss vss nmos_rvt l=20n nfin=3 $ INVx1 size

* load balance
* This inverter has no function. It brings the load on divb (12 fins) up to that on refb (11 fins),
* which moves the switching point from about +3 ps to about +1 ps (tt).
Nmp_balance balance divb vdd vdd pmos_rvt l=20n nfin=3 $ matches refb load
Nmn_balance balance divb vss vss nmos_rvt l=20n nfin=3 $ matches refb load

* data stage, follows div while ref is low
Nmp_sample sample divb vdd vdd pmos_rvt l=20n nfin=3 $ kit-sized
Nmn_sample sample refb sample_s vss nmos_rvt l=20n nfin=3 $ kit-sized
Nmn_sample_d sample_s divb vss vss nmos_rvt l=20n nfin=3 $ kit-sized

* evaluate stage, charges on the falling edge of refb when div was low
Nmp_eval_c eval_s refb vdd vdd pmos_slvt l=20n nfin=3 $ slvt, charges eval early in the race with sample
Nmp_eval eval sample eval_s vdd pmos_slvt l=20n nfin=3 $ slvt, as eval_c
Nmn_eval eval refb vss vss nmos_rvt l=20n nfin=3 $ kit-sized

* hold stage
Nmp_hold hold_s eval vdd vdd pmos_rvt l=20n nfin=2 $ weak, limits the glitch on hold when eval rises late
Nmp_hold_c hold refb hold_s vdd pmos_rvt l=20n nfin=2 $ next to the output, so hold_s never shares charge onto a low hold
Nmn_hold hold eval vss vss nmos_slvt l=20n nfin=3 $ slvt, low threshold for a partly charged eval

* output buffers
Nmp_earlyb earlyb hold vdd vdd pmos_rvt l=20n nfin=3 $ kit-sized
Nmn_earlyb earlyb hold vss vss nmos_rvt l=20n nfin=3 $ kit-sized
Nmp_early early earlyb vdd vdd pmos_rvt l=20n nfin=3 $ drives one logic inverter
Nmn_early early earlyb vss vss nmos_rvt l=20n nfin=3 $ drives one logic inverter

* wire load
Cw_refb refb vss {0.15f*wire}
Cw_divb divb vss {0.15f*wire}
Cw_balance balance vss {0.15f*wire}
Cw_sample sample vss {0.15f*wire}
Cw_sample_s sample_s vss {0.15f*wire}
Cw_eval eval vss {0.15f*wire}
Cw_eval_s eval_s vss {0.15f*wire}
Cw_hold hold vss {0.15f*wire}
Cw_hold_s hold_s vss {0.15f*wire}
Cw_earlyb earlyb vss {0.15f*wire}
Cw_early early vss {0.15f*wire}

.ends bbpd
