Charge pump net charge in lock

.include ../circuits/bias.sp
.include ../circuits/cp.sp

.subckt inverter in out vdd vss
Nmp out in vdd vdd pmos_rvt l=20n nfin=3
Nmn out in vss vss nmos_rvt l=20n nfin=3
.ends inverter

.param period=4n width=35p edge=15p cycles=16

Vdd_cp vdd_cp 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_drive vdd_drive 0 {vdd}

* PFD outputs, rebuilt as in its output buffers from one pulse per side
Vset_up set_up 0 pulse(0 {vdd} 1n {edge} {edge} {width-edge} {period})
Vset_dn set_dn 0 pulse(0 {vdd} 1n {edge} {edge} {width-edge} {period})
Xupb set_up upb vdd_drive 0 inverter
Xup upb up vdd_drive 0 inverter
Xdnb set_dn dnb vdd_drive 0 inverter
Xdn dnb dn vdd_drive 0 inverter
Xload_up up up_load vdd_drive 0 inverter
Xload_dnb dnb dnb_load vdd_drive 0 inverter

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
Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd_cp 0 cp

.tran 1p {1n+cycles*period} 0 1p

* net charge, from the mean current through the loop resistor over the last eight cycles
.meas tran vctl_offset avg par('v(vctl)-v(vcm)') from={1n+(cycles-8)*period} to={1n+cycles*period}
.meas tran net_charge_fc param='vctl_offset/(10k*rfactor)*period*1e15'
.meas tran vctl_ripple_mv pp v(vctl) from={1n+(cycles-1)*period} to={1n+cycles*period}
.meas tran up_width_ps trig v(up) val={vdd/2} rise={cycles-1} targ v(up) val={vdd/2} fall={cycles-1}
.meas tran dn_width_ps trig v(dn) val={vdd/2} rise={cycles-1} targ v(dn) val={vdd/2} fall={cycles-1}
.meas tran idd_cp_ua avg par('-i(vdd_cp)*1e6') from={1n+(cycles-8)*period} to={1n+cycles*period}
.meas tran idd_bias_ua avg par('-i(vdd_bias)*1e6') from={1n+(cycles-8)*period} to={1n+cycles*period}

.end
