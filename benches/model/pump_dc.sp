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

* vctl held by a source; the idle current at each point is the loop resistor's
Vhold vctl 0 {vdd-0.35}

.control
op
let vcm_v = v(vcm)
let vbn_v = v(vbn)
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
set vcm_v = "$&vcm_v"
set supply = "$&vdd_cp"

* codes spread over the range at vcm; the model interpolates between them
foreach code 1 2 4 6 8 11 14 17 21 25 29 32 36 40 47 55 63
  set offset = 0
    let code = $code
    let bit = 0
    while bit < 6
      let level = (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))) * $supply
      alter vicp$&bit dc = $&level
      let bit = bit + 1
    end
    let hold = $vcm_v + $offset * 1e-3
    alter vhold dc = $&hold

    * idle, then sink with force_up, then source with force_dn
    alter vforce_up dc = 0
    alter vforce_dn dc = 0
    op
    let current = i(vhold)
    echo "pump $code $offset idle $&current"
    alter vforce_up dc = $supply
    op
    let current = i(vhold)
    echo "pump $code $offset up $&current"
    alter vforce_up dc = 0
    alter vforce_dn dc = $supply
    op
    let current = i(vhold)
    echo "pump $code $offset dn $&current"
end

* low, middle and top codes at vcm -+80 mV, where the loop resistor carries current
foreach code 8 32 63
  foreach offset -80 80
    let code = $code
    let bit = 0
    while bit < 6
      let level = (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))) * $supply
      alter vicp$&bit dc = $&level
      let bit = bit + 1
    end
    let hold = $vcm_v + $offset * 1e-3
    alter vhold dc = $&hold

    * idle, then sink with force_up, then source with force_dn
    alter vforce_up dc = 0
    alter vforce_dn dc = 0
    op
    let current = i(vhold)
    echo "pump $code $offset idle $&current"
    alter vforce_up dc = $supply
    op
    let current = i(vhold)
    echo "pump $code $offset up $&current"
    alter vforce_up dc = 0
    alter vforce_dn dc = $supply
    op
    let current = i(vhold)
    echo "pump $code $offset dn $&current"
  end
end
.endc

.end
