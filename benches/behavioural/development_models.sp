* Development models of the PLL blocks
* Each subcircuit has the ports of its transistor block. They close the loop while the transistor
* blocks are brought in one at a time, and are never part of a sign-off figure.

* Bias: vcm a fixed drop below vdd
.subckt bias en vbn vcm vdd vss
Bvcm vcm_ideal vss v = v(en, vss) > 0.35 ? v(vdd, vss) - 0.35 : 0
Rvcm vcm_ideal vcm 100
Cvcm vcm vss 2p
Bvbn vbn vss v = v(en, vss) > 0.35 ? 0.3 : 0
.ends bias

* PFD: two reset flops and an AND with 30 ps of reset delay
.subckt pfd ref div en up upb dn dnb vdd vss
Bhigh hi vss v = v(vdd, vss)
Blow lo vss v = 0
Aconst [hi lo] [one zero] bridge_in
Ain [ref div en] [dref ddiv den] bridge_in
Aup one dref zero reset up_d upb_d dff
Adn one ddiv zero reset dn_d dnb_d dff
Aand [up_d dn_d] both_d and_30p
Aenn den den_n inv_0
Aor [both_d den_n] reset or_0
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] bridge_out
.ends pfd

* Sampler: a flop that takes div at the ref edge
.subckt bbpd ref div early vdd vss
Blow lo vss v = 0
Ain [ref div lo] [dref ddiv zero] bridge_in
Aff ddiv dref zero zero early_d early_n dff
Aout [early_d] [early] bridge_out
.ends bbpd

* Charge pump: up sinks Icp from vctl, dn sources it; R to vcm and C2 to ground
.subckt cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd vss
Bcode code vss v = 32*(v(icp5)>0.35) + 16*(v(icp4)>0.35) + 8*(v(icp3)>0.35) + 4*(v(icp2)>0.35) + 2*(v(icp1)>0.35) + (v(icp0)>0.35)
Bpump vctl vss i = (v(en, vss) > 0.35) * 1u * v(code) * (((v(up, vss) > 0.35) || (v(force_up, vss) > 0.35)) - ((v(dn, vss) > 0.35) || (v(force_dn, vss) > 0.35)))
Rfilter vctl vcm {10k*rfactor}
Cripple vctl vss {150f*cfactor}
.ends cp

* Oscillator: a quadrature integrator at f(band, fine) * (1 + kvf * (vcm - vctl)); omega in rad/ns
.subckt dco vctl band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 en out vdd vss
.param fbottom=2.25e9 fstep=1.081 fine_range=0.14 kvf=1.0
Bband band vss v = 8*(v(band3)>0.35) + 4*(v(band2)>0.35) + 2*(v(band1)>0.35) + (v(band0)>0.35)
Bfine fine vss v = 512*(v(fine9)>0.35) + 256*(v(fine8)>0.35) + 128*(v(fine7)>0.35) + 64*(v(fine6)>0.35) + 32*(v(fine5)>0.35)
+ + 16*(v(fine4)>0.35) + 8*(v(fine3)>0.35) + 4*(v(fine2)>0.35) + 2*(v(fine1)>0.35) + (v(fine0)>0.35)
Bomega omega vss v = 6.2831853e-9 * fbottom * pow(fstep, v(band)) * (1 + fine_range * v(fine) / 1023) * (1 + kvf * (v(vdd, vss) - 0.35 - v(vctl, vss)))
Bx vss x i = 1m * v(omega) * (v(en, vss) > 0.35) * (-v(y) + 0.05 * v(x) * (1 - v(x) * v(x) - v(y) * v(y)))
By vss y i = 1m * v(omega) * (v(en, vss) > 0.35) * (v(x) + 0.05 * v(y) * (1 - v(x) * v(x) - v(y) * v(y)))
Cx x vss 1p
Cy y vss 1p
Rx x vss 1T
Ry y vss 1T
* Kick the integrator off its resting point as the ring is enabled
Ikick vss x pulse(0 0.1 100p 1p 1p 10p 1)
Bout out vss v = v(vdd, vss) * 0.45 * (1 + tanh(30 * v(x)))
.ends dco

* Clock buffer: full swing, oe gated
.subckt outbuf in oe clk_out clk_fb vdd vss
Bfb clk_fb vss v = v(vdd, vss) * 0.5 * (1 + tanh(60 * (v(in, vss) - 0.3)))
Bout clk_out vss v = v(clk_fb, vss) * (v(oe, vss) > 0.35)
.ends outbuf

* Divider: N = 4M + A, high for half the period
.subckt divider clk m2 m1 m0 a1 a0 div vdd vss
Ain [clk] [dclk] bridge_in
Adiv dclk ddiv div20
Aout [ddiv] [div] bridge_out
.model div20 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=5.3e-12 fall_delay=5.3e-12)
.ends divider

* Keep XSPICE delays off whole picoseconds: an event within rounding of a 1 ps step aborts the run.
.model bridge_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1.3e-12 fall_delay=1.3e-12)
.model bridge_out dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model dff d_dff(clk_delay=15.3e-12 set_delay=15.3e-12 reset_delay=15.3e-12 rise_delay=1.3e-12 fall_delay=1.3e-12)
.model and_30p d_and(rise_delay=30.3e-12 fall_delay=30.3e-12)
.model or_0 d_or(rise_delay=1.3e-12 fall_delay=1.3e-12)
.model inv_0 d_inverter(rise_delay=1.3e-12 fall_delay=1.3e-12)
