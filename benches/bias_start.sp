Bias start-up and operating point

.include ../circuits/bias.sp

.subckt inverter in out vdd vss
Nmp out in vdd vdd pmos_rvt l=20n nfin=3
Nmn out in vss vss nmos_rvt l=20n nfin=3
.ends inverter

Vdd_bias vdd_bias 0 {vdd}
Vdd_drive vdd_drive 0 {vdd}

* enable rises at 5 ns through a driving inverter
Ven_src en_src 0 pwl(0 {vdd} 5n {vdd} 5.015n 0)
Xen_drive en_src en vdd_drive 0 inverter

Xbias en vbn vcm vdd_bias 0 bias

* one pump unit on vbn under its cascode, as on a DAC bit, drain at the pump's working point
Nmn_cascode_test_top test_drain vbn test_cascode_mid 0 nmos_slvt l=20n nfin=1
Nmn_cascode_test_bottom test_cascode_mid vbn test_source 0 nmos_slvt l=20n nfin=1
Nmn_unit_test_top test_source vbn test_unit_mid 0 nmos_rvt l=20n nfin=1
Nmn_unit_test_bottom test_unit_mid vbn 0 0 nmos_rvt l=20n nfin=1
Vunit test_drain 0 {vdd-0.35}

* 10 GOhm on every node, because the cascode source of the vbn unit floats while the block is off
* and stalls the operating point at ff and at ss and -40 C
.options rshunt=1e10

* the pump loop filter on vcm
Rload vcm vctl {10k*rfactor}
Cload vctl 0 {150f*cfactor}


.control
tran 1p 150n 0 1p

* final values, at the end of the run
let last = length(time) - 1
let vcm_final = v(vcm)[last]
let vbn_final = v(vbn)[last]
let unit_final = -i(vunit)[last]
let idd_final = -i(vdd_bias)[last]
let unit_drain_final = v(xbias.unit_drain)[last]

* settling, last time outside 2 mV of the final value
let outside = (abs(v(vcm) - vcm_final) gt 2e-3) or (abs(v(vbn) - vbn_final) gt 2e-3)
let settle_ns = (vecmax(time * outside) - 5e-9) * 1e9
let headroom = v(vdd_bias)[last] - vcm_final
let iunit_ua = unit_final * 1e6
let idd_ua = idd_final * 1e6

echo "vcm_v = $&vcm_final"
echo "vdd_minus_vcm_v = $&headroom"
echo "vbn_v = $&vbn_final"
echo "unit_drain_v = $&unit_drain_final"
echo "iunit_ua = $&iunit_ua"
echo "idd_bias_ua = $&idd_ua"
echo "settle_ns = $&settle_ns"
let vcm_off = v(vcm)[0]
echo "vcm_disabled_v = $&vcm_off"

* bypass of the vcm filter, and what the filter still has to settle through 10 MOhm
let half = v(vdd_bias)[last] / 2
meas tran bypass_end when v(xbias.bypass)=half fall=1
let bypass_ns = (bypass_end - 5e-9) * 1e9
let quiet_offset_mv = (v(xbias.ngate_quiet)[last] - v(xbias.ngate)[last]) * 1e3
echo "bypass_ns = $&bypass_ns"
echo "quiet_offset_mv = $&quiet_offset_mv"

.endc

.end
