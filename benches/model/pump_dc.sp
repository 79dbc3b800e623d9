Pump current against code, forced up and down, for the model fit

.include header.spice
.include cells.spice

* 10 GOhm on every node, because the cascode source of a DAC bit that is off floats and stalls
* the operating point at ff
.options rshunt=1e10

Vdd_cp vdd_cp 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* control inputs through 1 kOhm into the block buffers
Ven en_src 0 {vdd}
Vup up_src 0 0
Vupb upb_src 0 {vdd}
Vdn dn_src 0 0
Vdnb dnb_src 0 {vdd}
Vforce_up force_up_src 0 0
Vforce_dn force_dn_src 0 0
Vicp5 icp5_src 0 0
Vicp4 icp4_src 0 0
Vicp3 icp3_src 0 0
Vicp2 icp2_src 0 0
Vicp1 icp1_src 0 0
Vicp0 icp0_src 0 0
Ren en_src en 1k
Rup up_src up 1k
Rupb upb_src upb 1k
Rdn dn_src dn 1k
Rdnb dnb_src dnb 1k
Rforce_up force_up_src force_up 1k
Rforce_dn force_dn_src force_dn 1k
Ricp5 icp5_src icp5 1k
Ricp4 icp4_src icp4 1k
Ricp3 icp3_src icp3 1k
Ricp2 icp2_src icp2 1k
Ricp1 icp1_src icp1 1k
Ricp0 icp0_src icp0 1k

Xbias en vbn vcm vdd_bias 0 bias
Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd_cp 0 cp

* vctl held by a source; the idle current at each point is the loop resistor's. model/fit.py appends
* the control section, whose codes depend on the fit
Vhold vctl 0 {vdd-0.35}

.end
