Outbuf characterization at 3, 5 and 7 GHz

.include ../circuits/outbuf.sp

.param freq=5g
.param period={1/freq}
.param droop=0.12
.param ringtop={vdd-droop}
.param oe_rise={4.3*period}

* Supply
Vdd vdd 0 {vdd}

* Ring node model, 25 ps edges through 1 kOhm
Vring ring_source 0 PULSE(0 {ringtop} {period/4} 25p 25p {period/2-25p} {period})
Rring ring_source ring 1k

* Enable, 20 ps edge through 1 kOhm
Voe oe_source 0 PWL(0 0 {oe_rise} 0 {oe_rise+20p} {vdd})
Roe oe_source oe 1k

* Device under test
Xbuffer ring oe clk_out clk_fb vdd 0 outbuf

* Clock tree and prescaler input loads
Ctree clk_out 0 30f
Nload_n load clk_fb 0 0 nmos_rvt l=20n nfin=3
Nload_p load clk_fb vdd vdd pmos_rvt l=20n nfin=3
Cload load 0 0.5f

.options method=trap

.control
foreach freq 3g 5g 7g
  alterparam freq = $freq
  reset
  let period = 1 / $freq
  let stop = 22 * period
  let quiet_end = 4.2 * period
  let window_start = 12 * period
  let window_end = 20 * period
  tran 0.5p $&stop 0 1p
  let vhalf = 0.5 * v(vdd)[0]
  let vmid = vecmax(v(ring_source)) / 2

  * Check the gated output before oe rises
  meas tran quiet_max max v(clk_out) from=0 to=$&quiet_end

  * Find one settled cycle
  let vlow = 0.2 * v(vdd)[0]
  let vhigh = 0.8 * v(vdd)[0]
  meas tran in_rise when v(ring)=$&vmid rise=1 td=$&window_start
  meas tran in_fall when v(ring)=$&vmid fall=1 td=$&in_rise

  * Time the gated output
  meas tran out_rise when v(clk_out)=$&vhalf rise=1 td=$&in_rise
  meas tran out_fall when v(clk_out)=$&vhalf fall=1 td=$&in_fall
  meas tran rise_time trig v(clk_out) val=$&vlow rise=1 td=$&in_rise targ v(clk_out) val=$&vhigh rise=1 td=$&in_rise
  meas tran fall_time trig v(clk_out) val=$&vhigh fall=1 td=$&in_fall targ v(clk_out) val=$&vlow fall=1 td=$&in_fall

  * Time the feedback clock
  meas tran fb_rise when v(clk_fb)=$&vhalf rise=1 td=$&in_rise
  meas tran fb_fall when v(clk_fb)=$&vhalf fall=1 td=$&in_fall

  * Average the supply over whole cycles
  meas tran supply_current avg i(Vdd) from=$&window_start to=$&window_end

  * Report in ps, percent and uW
  let delay_rise_ps = (out_rise - in_rise) * 1e12
  let delay_fall_ps = (out_fall - in_fall) * 1e12
  let rise_ps = rise_time * 1e12
  let fall_ps = fall_time * 1e12
  let duty_pct = 100 * (out_fall - out_rise) / period
  let fb_duty_pct = 100 * (fb_fall - fb_rise) / period
  let fb_delay_ps = (fb_rise - in_rise) * 1e12
  let power_uw = -1e6 * supply_current * v(vdd)[0]
  let quiet_mv = 1000 * quiet_max
  echo "delay_rise_ps_$freq = $&delay_rise_ps"
  echo "delay_fall_ps_$freq = $&delay_fall_ps"
  echo "rise_ps_$freq = $&rise_ps"
  echo "fall_ps_$freq = $&fall_ps"
  echo "duty_pct_$freq = $&duty_pct"
  echo "fb_duty_pct_$freq = $&fb_duty_pct"
  echo "fb_delay_ps_$freq = $&fb_delay_ps"
  echo "power_uw_$freq = $&power_uw"
  echo "quiet_mv_$freq = $&quiet_mv"
end
.endc

.end
