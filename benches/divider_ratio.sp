Divider ratio and high time at every N

.include ../circuits/prescaler.sp
.include ../circuits/swallow.sp
.include ../circuits/divider.sp

.subckt inverter in out vdd vss fins=3
Nmp out in vdd vdd pmos_rvt l=20n nfin={fins}
Nmn out in vss vss nmos_rvt l=20n nfin={fins}
.ends inverter

.param period=200p
.csparam vdd={vdd}
.csparam period={period}

* supplies, the divider on its own
Vdd vdd 0 {vdd}
Vdd_divider vdd_divider 0 {vdd}

* clock through the clock buffer's last two stages
Vclock_source clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
Xdrive1 clock_source clock_b vdd 0 inverter fins=3
Xdrive2 clock_b clk vdd 0 inverter fins=6

* static ratio inputs, set per run
Vm2 m2_source 0 0
Vm1 m1_source 0 0
Vm0 m0_source 0 0
Va1 a1_source 0 0
Va0 a0_source 0 0
Rm2 m2_source m2 1k
Rm1 m1_source m1 1k
Rm0 m0_source m0 1k
Ra1 a1_source a1 1k
Ra0 a0_source a0 1k

Xdivider clk m2 m1 m0 a1 a0 div vdd_divider 0 divider

* PFD and sampler inputs
Xload1 div load1 vdd 0 inverter
Xload2 div load2 vdd 0 inverter

.control
save v(div) i(vdd_divider)
let half = vdd/2
set threshold = "$&half"

* run every N from 12 to 20, M = N >> 2 and A = N & 3
foreach n 12 13 14 15 16 17 18 19 20
  setplot const
  let m = floor($n/4)
  let a = $n - 4*m
  alter vm2 = vdd*(floor(m/4) % 2)
  alter vm1 = vdd*(floor(m/2) % 2)
  alter vm0 = vdd*(m % 2)
  alter va1 = vdd*(floor(a/2) % 2)
  alter va0 = vdd*(a % 2)
  echo "running N = $n"
  tran 0.5p 22n 0 0.5p uic

  * skip the start from zero, then time three divided cycles
  * preset every result so that a failed measure reads as a failure
  let first = -1
  let second = -1
  let fourth = -1
  let fall = -1
  let current = 0
  meas tran first when v(div)=$threshold rise=1 td=3n
  meas tran second when v(div)=$threshold rise=2 td=3n
  meas tran fourth when v(div)=$threshold rise=4 td=3n
  meas tran fall when v(div)=$threshold fall=1 td=$&first
  meas tran current avg i(vdd_divider) from=$&first to=$&fourth
  if first < 0 or second < 0 or fourth < 0 or fall < 0
    echo "failed_n$n = 1"
  else
    let cycles = (second - first)/const.period
    let average = (fourth - first)/3/const.period
    let high = (fall - first)/const.period
    let duty = 100*high/average
    let microamps = -1e6*current
    echo "cycles_n$n = $&cycles"
    echo "average_cycles_n$n = $&average"
    echo "high_cycles_n$n = $&high"
    echo "duty_percent_n$n = $&duty"
    echo "idd_ua_n$n = $&microamps"
  end
  set finished = $curplot
  setplot const
  destroy $finished
end
.endc

.end
