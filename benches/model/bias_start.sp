Bias settling after enable, loaded by pump units and the loop filter, for the model fit

.include header.spice
.include cells.spice

Vdd_bias vdd_bias 0 {vdd}

* enable rises at 2 ns with a 50 ps edge through 1 kOhm
Ven en_src 0 pwl(0 0 2n 0 2.0503n {vdd})
Ren en_src en 1k

Xbias en vbn vcm vdd_bias 0 bias

* five pump units on vbn at the pump's drain voltage, and the loop filter on vcm
Nunit_top unit_drain vbn unit_mid 0 nmos_rvt l=20n nfin=5
Nunit_bottom unit_mid vbn 0 0 nmos_rvt l=20n nfin=5
Vunit unit_drain 0 {vdd-0.35}
Rload vcm vctl {10k*rfactor}
Cload vctl 0 {150f*cfactor}

* Gear integration, because trap stalls at the enable edge at ff (timestep too small on en)
.options method=gear
.control
tran 5p 100n 0 5p

* settling, the last time that vcm or vbn lies outside 2 mV of its final value
let last = length(time) - 1
let vcm_final = v(vcm)[last]
let vbn_final = v(vbn)[last]
let outside = (abs(v(vcm) - vcm_final) gt 2e-3) or (abs(v(vbn) - vbn_final) gt 2e-3)
let settle_ns = (vecmax(time * outside) - 2e-9) * 1e9
echo "bias_vcm_v = $&vcm_final"
echo "bias_vbn_v = $&vbn_final"
echo "bias_settle_ns = $&settle_ns"
.endc

.end
