Charge pump net charge in lock

.include ../circuits/bias.sp
.include ../circuits/pfd.sp
.include ../circuits/cp.sp

.subckt inverter in out vdd vss
Nmp out in vdd vdd pmos_rvt l=20n nfin=3
Nmn out in vss vss nmos_rvt l=20n nfin=3
.ends inverter

.param period=4n edge=15p cycles=16 skew=0
.param final_cycle={1n+(cycles-1)*period-1n}
* the wire factor, printed so that the log names its load
.param wire_factor={wire}

* supplies, ramped from zero, because the operating point fails at ff and -40 C with the clocks' drivers
* powered ("trouble with node ref"), also with the PFD's supply ramped alone
Vdd_cp vdd_cp 0 pwl(0 0 100p {vdd})
Vdd_bias vdd_bias 0 pwl(0 0 100p {vdd})
Vdd_pfd vdd_pfd 0 pwl(0 0 100p {vdd})

* ref and div with equal edges, each through a kit-sized inverter
Vref_src ref_src 0 pulse({vdd} 0 1n {edge} {edge} {period/2} {period})
Vdiv_src div_src 0 pulse({vdd} 0 {1n+skew} {edge} {edge} {period/2} {period})
Xref_drv ref_src ref vdd_pfd 0 inverter
Xdiv_drv div_src div vdd_pfd 0 inverter

* static inputs, code 21
Ven en_src 0 {vdd}
Vlow low 0 0
Ren en_src en 1k
Rforce_up low force_up 1k
Rforce_dn low force_dn 1k
Ricp5 low icp5 1k
Ricp4 en_src icp4 1k
Ricp3 low icp3 1k
Ricp2 en_src icp2 1k
Ricp1 low icp1 1k
Ricp0 en_src icp0 1k

* blocks
Xbias en vbn vcm vdd_bias 0 bias
Xpfd ref div en up upb dn dnb vdd_pfd 0 pfd
Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd_cp 0 cp

.tran 1p {1n+cycles*period} 0 1p

* net charge, from the mean current through the loop resistor over the last eight cycles
.meas tran vctl_offset avg par('v(vctl)-v(vcm)') from={1n+(cycles-8)*period} to={1n+cycles*period}
.meas tran net_charge_fc param='vctl_offset/(10k*rfactor)*period*1e15'
.meas tran vctl_ripple_mv pp v(vctl) from={1n+(cycles-1)*period} to={1n+cycles*period}

* dummy node against vctl, the buffer's offset in lock
.meas tran dummy_offset avg par('v(xcp.dummy)-v(vctl)') from={1n+(cycles-8)*period} to={1n+cycles*period}
.meas tran dummy_offset_mv param='dummy_offset*1e3'

* pulses of the last cycle, and the lead of each complement over its pulse at vdd/2
.meas tran up_width trig v(up) val={vdd/2} td={final_cycle} rise=1 targ v(up) val={vdd/2} td={final_cycle} fall=1
.meas tran dn_width trig v(dn) val={vdd/2} td={final_cycle} rise=1 targ v(dn) val={vdd/2} td={final_cycle} fall=1
.meas tran upb_rise_lead trig v(upb) val={vdd/2} td={final_cycle} fall=1 targ v(up) val={vdd/2} td={final_cycle} rise=1
.meas tran upb_fall_lead trig v(upb) val={vdd/2} td={final_cycle} rise=1 targ v(up) val={vdd/2} td={final_cycle} fall=1
.meas tran dnb_rise_lead trig v(dnb) val={vdd/2} td={final_cycle} fall=1 targ v(dn) val={vdd/2} td={final_cycle} rise=1
.meas tran dnb_fall_lead trig v(dnb) val={vdd/2} td={final_cycle} rise=1 targ v(dn) val={vdd/2} td={final_cycle} fall=1
.meas tran up_width_ps param='up_width*1e12'
.meas tran dn_width_ps param='dn_width*1e12'
.meas tran upb_rise_lead_ps param='upb_rise_lead*1e12'
.meas tran upb_fall_lead_ps param='upb_fall_lead*1e12'
.meas tran dnb_rise_lead_ps param='dnb_rise_lead*1e12'
.meas tran dnb_fall_lead_ps param='dnb_fall_lead*1e12'

* supply currents and the wire factor
.meas tran idd_cp_ua avg par('-i(vdd_cp)*1e6') from={1n+(cycles-8)*period} to={1n+cycles*period}
.meas tran idd_bias_ua avg par('-i(vdd_bias)*1e6') from={1n+(cycles-8)*period} to={1n+cycles*period}
.meas tran wire_load param='wire_factor'

.end
