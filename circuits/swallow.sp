* Pulse-swallow counter

.subckt swallow clk m2 m1 m0 a1 a0 mc div vdd vss

* input buffers
Nmp_clk clkb clk vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_clk clkb clk vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_m2 m2b m2 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_m2 m2b m2 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_m1 m1b m1 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_m1 m1b m1 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_m0 m0b m0 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_m0 m0b m0 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_a1 a1b a1 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_a1 a1b a1 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_a0 a0b a0 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_a0 a0b a0 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size

* counter clock, rising with the prescaler output
Nmp_ck ck clkb vdd vdd pmos_rvt l=20n nfin=3 $ drives twenty clock gates
Nmn_ck ck clkb vss vss nmos_rvt l=20n nfin=3 $ drives twenty clock gates

* q1, its flop stores q1b = nor(q2b, q3b)
Nmp1_a f1_a q2b vdd vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp1_b f1_b q3b f1_a vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp1_c f1_m ck f1_b vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmn1_a f1_m q2b vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn1_b f1_m q3b vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmp1_d f1_p ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge, minimum
Nmn1_d f1_p f1_m f1_s vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn1_e f1_s ck vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmp1_f q1b f1_p vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the stack below sets the delay
Nmn1_f q1b ck f1_t vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn1_g f1_t f1_p vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmp_div div q1b vdd vdd pmos_rvt l=20n nfin=3 $ drives the PFD, the sampler and one flop gate
Nmn_div div q1b vss vss nmos_rvt l=20n nfin=3 $ drives the PFD, the sampler and one flop gate

* q2, its flop stores q2b = not(q1 or q2b and (m2b or m0b))
Nmp2_a f2_a div vdd vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp2_b f2_b q2b f2_a vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp2_c f2_c m2b f2_a vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp2_d f2_b m0b f2_c vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp2_e f2_m ck f2_b vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmn2_a f2_m div vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn2_b f2_m q2b f2_d vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn2_c f2_d m2b vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn2_d f2_d m0b vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmp2_f f2_p ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge, minimum
Nmn2_f f2_p f2_m f2_s vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn2_g f2_s ck vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmp2_h q2b f2_p vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the stack below sets the delay
Nmn2_h q2b ck f2_t vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn2_i f2_t f2_p vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled

* q3 = not(q2b and (q3b or m1b))
Nmp3_a f3_b q2b vdd vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp3_b f3_a q3b vdd vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp3_c f3_b m1b f3_a vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp3_d f3_m ck f3_b vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmn3_a f3_m q2b f3_d vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn3_b f3_d q3b vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn3_c f3_d m1b vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmp3_e f3_p ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge, minimum
Nmn3_e f3_p f3_m f3_s vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn3_f f3_s ck vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmp3_g q3 f3_p vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the stack below sets the delay
Nmn3_g q3 ck f3_t vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn3_h f3_t f3_p vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmp_q3 q3b q3 vdd vdd pmos_rvt l=20n nfin=1 $ feeds a few gates at 1.4 GHz, minimum
Nmn_q3 q3b q3 vss vss nmos_rvt l=20n nfin=1 $ feeds a few gates at 1.4 GHz, minimum

* terminal count, tcb low in state 001
Nmp_tc_a tcb q2b vdd vdd pmos_rvt l=20n nfin=1 $ parallel PMOS, minimum
Nmp_tc_b tcb q3 vdd vdd pmos_rvt l=20n nfin=1 $ parallel PMOS, minimum
Nmn_tc_a tcb q2b tc_s vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn_tc_b tc_s q3 vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled

* s1 = not((tcb or a1b) and (s1b or s0b))
Nmp4_a f4_a tcb vdd vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp4_b f4_b a1b f4_a vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp4_c f4_c s1b vdd vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp4_d f4_b s0b f4_c vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp4_e f4_m ck f4_b vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmn4_a f4_m tcb f4_d vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn4_b f4_m a1b f4_d vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn4_c f4_d s1b vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn4_d f4_d s0b vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmp4_f f4_p ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge, minimum
Nmn4_f f4_p f4_m f4_s vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn4_g f4_s ck vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmp4_h s1 f4_p vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the stack below sets the delay
Nmn4_h s1 ck f4_t vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn4_i f4_t f4_p vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmp_s1 s1b s1 vdd vdd pmos_rvt l=20n nfin=1 $ feeds a few gates at 1.4 GHz, minimum
Nmn_s1 s1b s1 vss vss nmos_rvt l=20n nfin=1 $ feeds a few gates at 1.4 GHz, minimum

* s0 = not((tcb or a0b) and (s1b or s0))
Nmp5_a f5_a tcb vdd vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp5_b f5_b a0b f5_a vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp5_c f5_c s1b vdd vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp5_d f5_b s0 f5_c vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmp5_e f5_m ck f5_b vdd pmos_rvt l=20n nfin=2 $ PMOS stack under the clock device, doubled
Nmn5_a f5_m tcb f5_d vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn5_b f5_m a0b f5_d vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn5_c f5_d s1b vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmn5_d f5_d s0 vss vss nmos_rvt l=20n nfin=1 $ logic pull-down at 1.4 GHz, minimum
Nmp5_f f5_p ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge, minimum
Nmn5_f f5_p f5_m f5_s vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn5_g f5_s ck vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmp5_h s0 f5_p vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the stack below sets the delay
Nmn5_h s0 ck f5_t vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn5_i f5_t f5_p vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmp_s0 s0b s0 vdd vdd pmos_rvt l=20n nfin=1 $ feeds a few gates at 1.4 GHz, minimum
Nmn_s0 s0b s0 vss vss nmos_rvt l=20n nfin=1 $ feeds a few gates at 1.4 GHz, minimum

* mode control, high while s is not zero
Nmp_mc_a mc s1b vdd vdd pmos_rvt l=20n nfin=1 $ parallel PMOS, minimum
Nmp_mc_b mc s0b vdd vdd pmos_rvt l=20n nfin=1 $ parallel PMOS, minimum
Nmn_mc_a mc s1b mc_s vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn_mc_b mc_s s0b vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled

* wire load
Cw_clkb clkb vss {0.15f*wire}
Cw_m2b m2b vss {0.15f*wire}
Cw_m1b m1b vss {0.15f*wire}
Cw_m0b m0b vss {0.15f*wire}
Cw_a1b a1b vss {0.15f*wire}
Cw_a0b a0b vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_f1_a f1_a vss {0.15f*wire}
Cw_q2b q2b vss {0.15f*wire}
Cw_f1_b f1_b vss {0.15f*wire}
Cw_q3b q3b vss {0.15f*wire}
Cw_f1_m f1_m vss {0.15f*wire}
Cw_f1_p f1_p vss {0.15f*wire}
Cw_f1_s f1_s vss {0.15f*wire}
Cw_q1b q1b vss {0.15f*wire}
Cw_f1_t f1_t vss {0.15f*wire}
Cw_div div vss {0.15f*wire}
Cw_f2_a f2_a vss {0.15f*wire}
Cw_f2_b f2_b vss {0.15f*wire}
Cw_f2_c f2_c vss {0.15f*wire}
Cw_f2_m f2_m vss {0.15f*wire}
Cw_f2_d f2_d vss {0.15f*wire}
Cw_f2_p f2_p vss {0.15f*wire}
Cw_f2_s f2_s vss {0.15f*wire}
Cw_f2_t f2_t vss {0.15f*wire}
Cw_f3_b f3_b vss {0.15f*wire}
Cw_f3_a f3_a vss {0.15f*wire}
Cw_f3_m f3_m vss {0.15f*wire}
Cw_f3_d f3_d vss {0.15f*wire}
Cw_f3_p f3_p vss {0.15f*wire}
Cw_f3_s f3_s vss {0.15f*wire}
Cw_q3 q3 vss {0.15f*wire}
Cw_f3_t f3_t vss {0.15f*wire}
Cw_tcb tcb vss {0.15f*wire}
Cw_tc_s tc_s vss {0.15f*wire}
Cw_f4_a f4_a vss {0.15f*wire}
Cw_f4_b f4_b vss {0.15f*wire}
Cw_f4_c f4_c vss {0.15f*wire}
Cw_s1b s1b vss {0.15f*wire}
Cw_s0b s0b vss {0.15f*wire}
Cw_f4_m f4_m vss {0.15f*wire}
Cw_f4_d f4_d vss {0.15f*wire}
Cw_f4_p f4_p vss {0.15f*wire}
Cw_f4_s f4_s vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_f4_t f4_t vss {0.15f*wire}
Cw_f5_a f5_a vss {0.15f*wire}
Cw_f5_b f5_b vss {0.15f*wire}
Cw_f5_c f5_c vss {0.15f*wire}
Cw_s0 s0 vss {0.15f*wire}
Cw_f5_m f5_m vss {0.15f*wire}
Cw_f5_d f5_d vss {0.15f*wire}
Cw_f5_p f5_p vss {0.15f*wire}
Cw_f5_s f5_s vss {0.15f*wire}
Cw_f5_t f5_t vss {0.15f*wire}
Cw_mc mc vss {0.15f*wire}
Cw_mc_s mc_s vss {0.15f*wire}

* The counter has no DC solution of its own, so the flop outputs are pinned
* for the operating point to state 110 with s = 0, a valid state.
.ic v(q1b)=0 v(q2b)=0 v(q3)=0 v(s1)=0 v(s0)=0

.ends swallow
