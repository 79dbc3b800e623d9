* Bang-bang phase sampler

.subckt bbpd ref div early vdd vss

* input buffers
Nmp_ref refb ref vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, same load on ref as the PFD
Nmn_ref refb ref vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_div divb div vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, same load on div as the PFD
Nmn_div divb div vss vss nmos_rvt l=20n nfin=3 $ INVx1 size

* load balance
* This inverter has no function. Its 12 fins load divb (18 fins against 11 on refb) and delay the data,
* which brings the switching point to between +0.2 and +1.2 ps (tt), about 1 ps behind the PFD's balance.
Nmp_balance balance divb vdd vdd pmos_rvt l=20n nfin=6 $ sets the switching point
Nmn_balance balance divb vss vss nmos_rvt l=20n nfin=6 $ sets the switching point
* The dummy's output drives nothing. Bare, it switched in under a picosecond, and the whole PLL at ff
* stopped with Timestep too small at 4 ps steps, so it carries the load of a small gate and its wire.
Cbalance_load balance vss 1f $ a small gate's input, so no passive spread

* data stage, follows div while ref is low
Nmp_sample sample divb vdd vdd pmos_rvt l=20n nfin=3 $ kit-sized
Nmn_sample sample refb sample_s vss nmos_rvt l=20n nfin=3 $ kit-sized
Nmn_sample_d sample_s divb vss vss nmos_rvt l=20n nfin=3 $ kit-sized

* evaluate stage, charges on the falling edge of refb when div was low
Nmp_eval_c eval_s refb vdd vdd pmos_slvt l=20n nfin=3 $ slvt, charges eval early in the race with sample
Nmp_eval eval sample eval_s vdd pmos_rvt l=20n nfin=3 $ rvt, leaks 3 nA into a low eval at ss and 125 C where slvt leaked 95 nA
Nmn_eval eval refb vss vss nmos_rvt l=20n nfin=3 $ kit-sized

* hold stage
Nmp_hold hold_s eval vdd vdd pmos_rvt l=20n nfin=2 $ weak, limits the glitch on hold when eval rises late
Nmp_hold_c hold refb hold_s vdd pmos_rvt l=20n nfin=2 $ next to the output, so hold_s never shares charge onto a low hold
Nmn_hold hold eval vss vss nmos_slvt l=20n nfin=3 $ slvt, low threshold for a partly charged eval
Nmp_hold_keep hold earlyb hold_s vdd pmos_rvt l=20n nfin=1 $ keeper beside the clock device, holds a high hold against the slvt leak while ref is low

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
