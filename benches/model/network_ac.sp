Loop filter admittance at vctl, pump idle and ring header attached, for the model fit

.include header.spice
.include cells.spice
.include dco_tied.spice

Vdd_cp vdd_cp 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_dco vdd_dco 0 {vdd}

* pump enabled at code 21 with no pulse and no force, through 1 kOhm
Ven en_src 0 {vdd}
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Ren en_src en 1k
Rup low_src up 1k
Rupb high_src upb 1k
Rdn low_src dn 1k
Rdnb high_src dnb 1k
Rforce_up low_src force_up 1k
Rforce_dn low_src force_dn 1k
Ricp5 low_src icp5 1k
Ricp4 high_src icp4 1k
Ricp3 low_src icp3 1k
Ricp2 high_src icp2 1k
Ricp1 low_src icp1 1k
Ricp0 high_src icp0 1k

Xbias en vbn vcm vdd_bias 0 bias
Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd_cp 0 cp

* the ring's header gate, with the ring stopped and mid-scale codes
Xdco vctl vdd_dco 0 dco_tied

* 1 A of test current into vctl, so that v(vctl) reads as the impedance
Itest 0 vctl dc 0 ac 1

* Shunt every node with 10 GOhm so that the operating point converges with the steering pump's
* buffer and amplifiers; it moves the admittance at vctl by under 1e-6 of R's.
.options rshunt=1e10

.control
op
let vctl_v = v(vctl)
let vcm_v = v(vcm)
echo "vctl_op_v = $&vctl_v"
echo "vcm_op_v = $&vcm_v"
ac dec 10 1e6 1e10
foreach frequency 1e6 1e7 3e7 1e8 3e8 1e9
  meas ac zr find vr(vctl) at=$frequency
  meas ac zi find vi(vctl) at=$frequency
  echo "impedance $frequency $&zr $&zi"
end
.endc

.end
