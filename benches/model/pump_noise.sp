Pump and bias noise into vctl, idle and with both sources on, for the jitter estimate

.include header.spice
.include cells.spice

* KLU breaks the noise analysis
.options sparse

* 10 GOhm on every node, because the operating point with the steering pump failed at ff without it;
* each adds 4kT/R = 1.7e-30 A^2/Hz of noise current, far below the pump's own
.options rshunt=1e10

Vdd_cp vdd_cp 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* control inputs through 1 kOhm into the block buffers
Ven en_src 0 {vdd}
Vup up_src 0 0
Vupb upb_src 0 {vdd}
Vdn dn_src 0 0
Vdnb dnb_src 0 {vdd}
Vlow low_src 0 0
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
Rforce_up low_src force_up 1k
Rforce_dn low_src force_dn 1k
Ricp5 icp5_src icp5 1k
Ricp4 icp4_src icp4 1k
Ricp3 icp3_src icp3 1k
Ricp2 icp2_src icp2 1k
Ricp1 icp1_src icp1 1k
Ricp0 icp0_src icp0 1k

Xbias en vbn vcm vdd_bias 0 bias
Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd_cp 0 cp

* vctl held at vcm; the held source's current is the noise current into the loop filter
Vhold vctl 0 dc {vdd-0.35} ac 1
Hsense sense 0 Vhold 1

.control
set filetype=ascii
set appendwrite
op
let vcm_v = v(vcm)
echo "pump_noise_vcm_v = $&vcm_v"
alter vhold dc = $&vcm_v
set supply = "$&vdd_cp"

* idle: the loop resistor and vcm
noise v(sense) vhold dec 1 1e6 1e8 1
setplot noise1
write pump_noise.raw
destroy all
echo "pump_noise_point idle"

* up and dn on together, as in the reset pulse of every reference cycle
alter vup dc = $supply
alter vupb dc = 0
alter vdn dc = $supply
alter vdnb dc = 0
foreach code 4 8 14 21 29 40 55 63
  let code = $code
  let bit = 0
  while bit < 6
    let level = (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))) * $supply
    alter vicp$&bit dc = $&level
    let bit = bit + 1
  end
  noise v(sense) vhold dec 1 1e6 1e8 1
  setplot noise1
write pump_noise.raw
destroy all
  echo "pump_noise_point $code"
end
.endc

.end
