Sampler decision sign and hold at +20 and -20 ps

* supply, ramped from zero with the transient's own start
Vdd vdd 0 pwl(0 0 100p {vdd})
Ven en 0 pwl(0 0 100p {vdd})

* clocks
* Cycles at the source: +100 ps (settles the state), then +20, -20, -20, +20 ps, so every sign is
* decided after a decision of each sign. Edge times, and div against ref, sit off whole picoseconds
* to keep breakpoints apart.
.param period=4n edge=20.3p high=2000.41p t0=1.0013n apart=0.1371p
.param skew0=100p skew1=20p skew2=-20p skew3=-20p skew4=20p
.param d0={t0+apart+skew0} d1={t0+apart+period+skew1} d2={t0+apart+2*period+skew2}
.param d3={t0+apart+3*period+skew3} d4={t0+apart+4*period+skew4}
Vref_src ref_src 0 pulse(0 {vdd} {t0} {edge} {edge} {high} {period})
Vdiv_src div_src 0 pwl(0 0
+ {d0} 0 {d0+edge} {vdd} {d0+high} {vdd} {d0+high+edge} 0
+ {d1} 0 {d1+edge} {vdd} {d1+high} {vdd} {d1+high+edge} 0
+ {d2} 0 {d2+edge} {vdd} {d2+high} {vdd} {d2+high+edge} 0
+ {d3} 0 {d3+edge} {vdd} {d3+high} {vdd} {d3+high+edge} 0
+ {d4} 0 {d4+edge} {vdd} {d4+high} {vdd} {d4+high+edge} 0)

* drivers, as the reference path of the PLL
Rref ref_src ref_a 200
Xref1 0 vdd ref_a ref_b INVx1_ASAP7_75t_R
Xref2 0 vdd ref_b ref INVx2_ASAP7_75t_R
Rdiv div_src div_a 200
Xdiv1 0 vdd div_a div_b INVx1_ASAP7_75t_R
Xdiv2 0 vdd div_b div INVx2_ASAP7_75t_R

* blocks on shared ref and div nets
Xpfd ref div en up upb dn dnb vdd 0 pfd
Xbbpd ref div early vdd 0 bbpd

* loads: pump inputs and the logic's input inverter
Xload_up 0 vdd up up_load INVx1_ASAP7_75t_R
Xload_upb 0 vdd upb upb_load INVx1_ASAP7_75t_R
Xload_dn 0 vdd dn dn_load INVx1_ASAP7_75t_R
Xload_dnb 0 vdd dnb dnb_load INVx1_ASAP7_75t_R
Xload_early 0 vdd early early_load INVx1_ASAP7_75t_R
Cload_early early_load 0 0.15f

* The run starts from zero, since a dynamic node can stop the operating point from converging.
* A 2 ps step gives the switching point of a 0.5 ps run within 0.1 ps, and this bench stays 20 ps from it.
.options method=trap
.tran 2p {t0+5*period} 0 2p uic

* skew at the pins in the cycles that count
.meas tran skew_lag trig v(ref) val={vdd/2} rise=2 targ v(div) val={vdd/2} rise=2
.meas tran skew_lead trig v(ref) val={vdd/2} rise=3 targ v(div) val={vdd/2} rise=3
.meas tran sampler_skew_lag_ps param='skew_lag*1e12'
.meas tran sampler_skew_lead_ps param='skew_lead*1e12'

* decisions where the retiming flop takes them (ref falling) and just before the next edge
.param last=3.98n
.meas tran lag_lag_mid find v(early) when v(ref)={vdd/2} fall=2
.meas tran lag_lag_end find v(early) at={t0+period+last}
.meas tran lead_lag_mid find v(early) when v(ref)={vdd/2} fall=3
.meas tran lead_lag_end find v(early) at={t0+2*period+last}
.meas tran lead_lead_mid find v(early) when v(ref)={vdd/2} fall=4
.meas tran lead_lead_end find v(early) at={t0+3*period+last}
.meas tran lag_lead_mid find v(early) when v(ref)={vdd/2} fall=5
.meas tran lag_lead_end find v(early) at={t0+4*period+last}

* inner nodes in the lead cycles: the evaluate node just before ref falls, the hold node before the next edge
.meas tran eval_lead find v(xbbpd.eval) at={t0+2*period+1.95n}
.meas tran hold_lead find v(xbbpd.hold) at={t0+3*period+last}

.end
