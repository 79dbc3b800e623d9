Charge pump DC currents and matching

.include ../circuits/bias.sp
.include ../circuits/cp.sp

Vdd_cp vdd_cp 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* control inputs, through 1 kOhm into the block buffers
Ven en_src 0 {vdd}
Vup up_src 0 0
Vupb upb_src 0 {vdd}
Vdn dn_src 0 0
Vdnb dnb_src 0 {vdd}
Vforce_up force_up_src 0 0
Vforce_dn force_dn_src 0 0
Vicp5 icp5_src 0 0
Vicp4 icp4_src 0 {vdd}
Vicp3 icp3_src 0 0
Vicp2 icp2_src 0 {vdd}
Vicp1 icp1_src 0 0
Vicp0 icp0_src 0 {vdd}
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

* blocks
Xbias en vbn vcm vdd_bias 0 bias
Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd_cp 0 cp

* vctl held by a source, set from vcm below, the loop resistor current is taken out
Vhold vctl 0 0.35

* test current into vcm, zero except for the output resistance
Itest 0 vcm 0

* 10 GOhm on every node, because the cascode source of a DAC bit that is off floats and stalls
* the operating point at ff; it leaks 40 pA at most
.options rshunt=1e10

* A tighter relative tolerance, because at the default an operating point of the steering pump
* can stop a few millivolts off on ngate
.options reltol=1e-4

* corner values read back as node voltages
Vrfactor rfactor_node 0 {rfactor}
Rrfactor rfactor_node 0 1meg

.control

* idle currents at code 21
* The first guess of vctl pushes current through the loop resistor and moves vcm, so vctl is set to
* vcm and the point is taken again.
op
let value = v(vcm)
alter vhold dc = $&value
op
let value = 10e3 * v(rfactor_node)
set rloop = $&value
let value = v(vdd_cp)
set supply = $&value
let idd_cp_ua = -i(vdd_cp) * 1e6
let idd_bias_ua = -i(vdd_bias) * 1e6
let vcm_v = v(vcm)
set vcm_v = $&vcm_v
echo "idd_cp_idle_ua = $&idd_cp_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vcm_v = $&vcm_v"

* vcm output resistance, from 10 uA sunk and 10 uA sourced
alter itest dc = 10e-6
op
let vcm_sink = v(vcm)
set vcm_sink = $&vcm_sink
alter itest dc = -10e-6
op
let rout_ohm = ($vcm_sink - v(vcm)) / 20e-6
echo "vcm_rout_ohm = $&rout_ohm"
alter itest dc = 0

* forced currents at codes 21 and 63
set worst = 0
foreach code 21 63
  if $code = 63
    alter vicp5 dc = $supply
    alter vicp3 dc = $supply
    alter vicp1 dc = $supply
  end
  foreach point 1 2 3
    let value = $vcm_v + 0.08 * ($point - 2)
    alter vhold dc = $&value
    set label = vcm
    if $point = 1
      set label = m80
    end
    if $point = 3
      set label = p80
    end

    * sink with force_up
    alter vforce_up dc = $supply
    alter vforce_dn dc = 0
    op
    let iup = (-i(vhold) - (v(vctl) - v(vcm)) / $rloop) * 1e6
    let idd_up = -i(vdd_cp) * 1e6
    set iup = $&iup
    set idd_up = $&idd_up

    * source with force_dn
    alter vforce_up dc = 0
    alter vforce_dn dc = $supply
    op
    let idn = (i(vhold) + (v(vctl) - v(vcm)) / $rloop) * 1e6
    let iup = $iup
    let idd_up = $idd_up
    let mismatch = 200 * (iup - idn) / (iup + idn)
    if abs(mismatch) > $worst
      let value = abs(mismatch)
      set worst = $&value
    end
    echo "iup_c{$code}_{$label}_ua = $&iup"
    echo "idn_c{$code}_{$label}_ua = $&idn"
    echo "mismatch_c{$code}_{$label}_pct = $&mismatch"
    echo "idd_cp_up_c{$code}_{$label}_ua = $&idd_up"
  end
end
echo "mismatch_max_pct = $worst"

* forced points of the trim at code 6
* vctl settles where the holding source carries nothing. That must happen once over 0 to vdd, so the
* first and last crossings must agree.
alter vicp5 dc = 0
alter vicp4 dc = 0
alter vicp3 dc = 0
alter vicp2 dc = $supply
alter vicp1 dc = $supply
alter vicp0 dc = 0
alter vforce_up dc = 0
alter vforce_dn dc = $supply
dc vhold 0 $supply 2m
let hold = i(vhold)
meas dc dn_first_v find v(vctl) when hold=0 cross=1
meas dc dn_last_v find v(vctl) when hold=0 cross=last
meas dc dn_vcm_a find hold at=$vcm_v
meas dc dn_point_vcm find v(vcm) when hold=0 cross=1
set dn_point = $&dn_first_v
set dn_vcm = $&dn_vcm_a
set dn_point_vcm = $&dn_point_vcm
alter vforce_dn dc = 0
alter vforce_up dc = $supply
dc vhold 0 $supply 2m
let hold = i(vhold)
meas dc up_first_v find v(vctl) when hold=0 cross=1
meas dc up_last_v find v(vctl) when hold=0 cross=last
meas dc up_vcm_a find hold at=$vcm_v
meas dc up_point_vcm find v(vcm) when hold=0 cross=1

* the trim's calibration sees the sum of the two forced currents at these points, against twice the
* current at vcm that the loop sees in lock; the shift of vcm itself is kept apart
let calibration_pct = 100 * (($dn_point - $dn_point_vcm - up_first_v + up_point_vcm) / $rloop / ($dn_vcm - up_vcm_a) - 1)
let vcm_shift_mv = ($dn_point_vcm - up_point_vcm) * 1e3
echo "calibration_sum_pct = $&calibration_pct"
echo "calibration_vcm_shift_mv = $&vcm_shift_mv"

* balance against vctl at codes 21 and 63
* vctl is swept 250 mV either side of vcm with the pump forced each way. The range ends where the
* up and down currents first differ by 2% of their mean, going out from vcm on each side.
alter vforce_up dc = 0
alter vforce_dn dc = 0
let low = $vcm_v - 0.25
let high = $vcm_v + 0.25
set low = $&low
set high = $&high
foreach code 21 63
  let code = $code
  let bit = 0
  while bit < 6
    let level = (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))) * $supply
    alter vicp$&bit dc = $&level
    let bit = bit + 1
  end

  * sink with force_up, then source with force_dn
  alter vforce_up dc = $supply
  dc vhold $low $high 1m
  let sunk = -i(vhold) - (v(vctl) - v(vcm)) / $rloop
  set sink_plot = $curplot
  alter vforce_up dc = 0
  alter vforce_dn dc = $supply
  dc vhold $low $high 1m
  alter vforce_dn dc = 0
  let sourced = i(vhold) + (v(vctl) - v(vcm)) / $rloop
  let sunk = {$sink_plot}.sunk
  let balance = 200 * (sunk - sourced) / (sunk + sourced)
  let deviation = v(vctl) - v(vcm)

  * walk out from the point nearest vcm
  let centre = 250
  let index = centre
  while (index < length(balance) - 1) & (abs(balance[index]) < 2)
    let index = index + 1
  end
  let edge_high = deviation[index] * 1e3
  let index = centre
  while (index > 0) & (abs(balance[index]) < 2)
    let index = index - 1
  end
  let edge_low = deviation[index] * 1e3
  echo "range_low_c{$code}_mv = $&edge_low"
  echo "range_high_c{$code}_mv = $&edge_high"

  * samples for the fit, every 20 mV
  let index = 10
  while index < length(balance)
    let offset = deviation[index] * 1e3
    let value = balance[index]
    let up = sunk[index] * 1e6
    let down = sourced[index] * 1e6
    echo "balance_point $code $&offset $&value $&up $&down"
    let index = index + 20
  end
end
.endc

.end
