* 4/5 prescaler

.subckt prescaler clk mc out vdd vss

* input buffers
Nmp_ck ck clk vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_ck ck clk vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_mc mcb mc vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_mc mcb mc vss vss nmos_rvt l=20n nfin=3 $ INVx1 size

* first flop, q1 = nor(out, q3), merged into the master
Nmp1_a n1_a out vdd vdd pmos_rvt l=20n nfin=2 $ three-high PMOS stack, doubled
Nmp1_b n1_b q3 n1_a vdd pmos_rvt l=20n nfin=2 $ three-high PMOS stack, doubled
Nmp1_c n1 ck n1_b vdd pmos_rvt l=20n nfin=2 $ three-high PMOS stack, doubled
Nmn1_a n1 out vss vss nmos_rvt l=20n nfin=1 $ one device pulls down, minimum
Nmn1_b n1 q3 vss vss nmos_rvt l=20n nfin=1 $ one device pulls down, minimum
Nmp1_d n2_1 ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge, minimum
Nmn1_d n2_1 n1 s2_1 vss nmos_rvt l=20n nfin=2 $ two-high stack discharges within half a 5.5 GHz cycle
Nmn1_e s2_1 ck vss vss nmos_rvt l=20n nfin=2 $ two-high stack discharges within half a 5.5 GHz cycle
Nmp1_f q1 n2_1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the stack below sets the delay
Nmn1_f q1 ck s3_1 vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn1_g s3_1 n2_1 vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled

* second flop
Nmp2_a n1_2a q1 vdd vdd pmos_rvt l=20n nfin=2 $ two-high PMOS stack, doubled
Nmp2_c n1_2 ck n1_2a vdd pmos_rvt l=20n nfin=2 $ two-high PMOS stack, doubled
Nmn2_a n1_2 q1 vss vss nmos_rvt l=20n nfin=1 $ one device pulls down, minimum
Nmp2_d n2_2 ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge, minimum
Nmn2_d n2_2 n1_2 s2_2 vss nmos_rvt l=20n nfin=2 $ two-high stack discharges within half a 5.5 GHz cycle
Nmn2_e s2_2 ck vss vss nmos_rvt l=20n nfin=2 $ two-high stack discharges within half a 5.5 GHz cycle
Nmp2_f q2b n2_2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the stack below sets the delay
Nmn2_f q2b ck s3_2 vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn2_g s3_2 n2_2 vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled

* output
Nmp_out out q2b vdd vdd pmos_rvt l=20n nfin=3 $ drives the swallow input and two flop gates
Nmn_out out q2b vss vss nmos_rvt l=20n nfin=3 $ drives the swallow input and two flop gates

* third flop, q3 = out and mc, merged into the master
Nmp3_a n1_3a q2b vdd vdd pmos_rvt l=20n nfin=2 $ three-high PMOS stack, doubled
Nmp3_b n1_3b mcb n1_3a vdd pmos_rvt l=20n nfin=2 $ three-high PMOS stack, doubled
Nmp3_c n1_3 ck n1_3b vdd pmos_rvt l=20n nfin=2 $ three-high PMOS stack, doubled
Nmn3_a n1_3 q2b vss vss nmos_rvt l=20n nfin=1 $ one device pulls down, minimum
Nmn3_b n1_3 mcb vss vss nmos_rvt l=20n nfin=1 $ one device pulls down, minimum
Nmp3_d n2_3 ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge, minimum
Nmn3_d n2_3 n1_3 s2_3 vss nmos_rvt l=20n nfin=2 $ two-high stack discharges within half a 5.5 GHz cycle
Nmn3_e s2_3 ck vss vss nmos_rvt l=20n nfin=2 $ two-high stack discharges within half a 5.5 GHz cycle
Nmp3_f q3 n2_3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the stack below sets the delay
Nmn3_f q3 ck s3_3 vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled
Nmn3_g s3_3 n2_3 vss vss nmos_rvt l=20n nfin=2 $ two-high stack, doubled

* wire load
Cw_ck ck vss {0.15f*wire}
Cw_mcb mcb vss {0.15f*wire}
Cw_n1_a n1_a vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
Cw_n1_b n1_b vss {0.15f*wire}
Cw_q3 q3 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_n2_1 n2_1 vss {0.15f*wire}
Cw_s2_1 s2_1 vss {0.15f*wire}
Cw_q1 q1 vss {0.15f*wire}
Cw_s3_1 s3_1 vss {0.15f*wire}
Cw_n1_2a n1_2a vss {0.15f*wire}
Cw_n1_2 n1_2 vss {0.15f*wire}
Cw_n2_2 n2_2 vss {0.15f*wire}
Cw_s2_2 s2_2 vss {0.15f*wire}
Cw_q2b q2b vss {0.15f*wire}
Cw_s3_2 s3_2 vss {0.15f*wire}
Cw_n1_3a n1_3a vss {0.15f*wire}
Cw_n1_3b n1_3b vss {0.15f*wire}
Cw_n1_3 n1_3 vss {0.15f*wire}
Cw_n2_3 n2_3 vss {0.15f*wire}
Cw_s2_3 s2_3 vss {0.15f*wire}
Cw_s3_3 s3_3 vss {0.15f*wire}

* The flop ring has no DC solution of its own, so q1 and q3 are pinned low
* for the operating point. This is a valid state and the count starts from it.
.ic v(q1)=0 v(q3)=0

.ends prescaler
