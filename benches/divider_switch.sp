Divider ratio change between N = 15 and N = 16

.include ../circuits/prescaler.sp
.include ../circuits/swallow.sp
.include ../circuits/divider.sp

.subckt inverter in out vdd vss fins=3
Nmp out in vdd vdd pmos_rvt l=20n nfin={fins}
Nmn out in vss vss nmos_rvt l=20n nfin={fins}
.ends inverter

.param period=200p offset=0 up=8n down=17n
.csparam vdd={vdd}
.csparam period={period}

Vdd vdd 0 {vdd}

* clock through the clock buffer's last two stages
Vclock_source clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
Xdrive1 clock_source clock_b vdd 0 inverter fins=3
Xdrive2 clock_b clk vdd 0 inverter fins=6

* N = 15 (M = 011, A = 11), then 16 (M = 100, A = 00), then 15 again, every bit moves
Vrise rise_source 0 pwl(0 0 {up+offset} 0 {up+offset+20p} {vdd} {down+offset} {vdd} {down+offset+20p} 0)
Vfall fall_source 0 pwl(0 {vdd} {up+offset} {vdd} {up+offset+20p} 0 {down+offset} 0 {down+offset+20p} {vdd})
Rm2 rise_source m2 1k
Rm1 fall_source m1 1k
Rm0 fall_source m0 1k
Ra1 fall_source a1 1k
Ra0 fall_source a0 1k

Xdivider clk m2 m1 m0 a1 a0 div vdd 0 divider

* PFD and sampler inputs
Xload1 div load1 vdd 0 inverter
Xload2 div load2 vdd 0 inverter

.control
save v(div)
let half = vdd/2
set threshold = "$&half"
set per = "$&period"
set shortest = 100
set longest = 0

* move both changes across a whole divided cycle in 550 ps steps
foreach shift 0p 550p 1100p 1650p 2200p 2750p
  alterparam offset = $shift
  reset
  echo "running with the changes moved by $shift"
  tran 0.5p 28n 0 0.5p uic

  * every divided cycle after the start from zero, in clock cycles
  let index = 1
  set sequence = ""
  while index < 7
    let first = -1
    let second = -1
    let next = index + 1
    meas tran first when v(div)=$threshold rise=$&index td=3n
    meas tran second when v(div)=$threshold rise=$&next td=3n
    if first < 0 or second < 0
      set shortest = 0
      echo "missing edge $&next"
    else
      let cycles = floor((second - first)/$per + 0.5)
      set sequence = "$sequence $&cycles"
      if cycles < $shortest
        set shortest = "$&cycles"
      end
      if cycles > $longest
        set longest = "$&cycles"
      end
    end
    let index = index + 1
  end
  echo "cycles with the changes moved by $shift:$sequence"
  set finished = $curplot
  setplot const
  destroy $finished
end
echo "shortest_cycles = $shortest"
echo "longest_cycles = $longest"
.endc

.end
