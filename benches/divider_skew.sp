Divider ratio change with skewed M and A

.include ../circuits/prescaler.sp
.include ../circuits/swallow.sp
.include ../circuits/divider.sp

.subckt inverter in out vdd vss fins=3
Nmp out in vdd vdd pmos_rvt l=20n nfin={fins}
Nmn out in vss vss nmos_rvt l=20n nfin={fins}
.ends inverter

.options method=trap

.param period=200p
.param tm1=100n tm2=101n tm3=102n tm4=103n
.param ta1=100n ta2=101n ta3=102n ta4=103n
.csparam vdd={vdd}
.csparam period={period}

Vdd vdd 0 {vdd}

* clock through the clock buffer's last two stages
Vclock_source clock_source 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
Xdrive1 clock_source clock_b vdd 0 inverter fins=3
Xdrive2 clock_b clk vdd 0 inverter fins=6

* M steps 011, 100, 011, 100, 011 at tm1 to tm4
Vm_rise m_rise 0 pwl(0 0 {tm1} 0 {tm1+20p} {vdd} {tm2} {vdd} {tm2+20p} 0 {tm3} 0 {tm3+20p} {vdd} {tm4} {vdd} {tm4+20p} 0)
Vm_fall m_fall 0 pwl(0 {vdd} {tm1} {vdd} {tm1+20p} 0 {tm2} 0 {tm2+20p} {vdd} {tm3} {vdd} {tm3+20p} 0 {tm4} 0 {tm4+20p} {vdd})
Rm2 m_rise m2 1k
Rm1 m_fall m1 1k
Rm0 m_fall m0 1k

* A steps 11, 00, 11, 00, 11 at ta1 to ta4
Va_fall a_fall 0 pwl(0 {vdd} {ta1} {vdd} {ta1+20p} 0 {ta2} 0 {ta2+20p} {vdd} {ta3} {vdd} {ta3+20p} 0 {ta4} 0 {ta4+20p} {vdd})
Ra1 a_fall a1 1k
Ra0 a_fall a0 1k

Xdivider clk m2 m1 m0 a1 a0 div vdd 0 divider

* PFD and sampler inputs
Xload1 div load1 vdd 0 inverter
Xload2 div load2 vdd 0 inverter

.control
save v(div) v(m1) v(a0) v(xdivider.prescaled) v(xdivider.xswallow.q3) v(xdivider.xswallow.s1) v(xdivider.xswallow.s0)
let half = vdd/2
set threshold = "$&half"
set per = "$&period"
set bad = 0

* find the div edges and the terminal edge at N = 15
echo "running at N = 15 to find the edges"
tran 1p 6n 0 1p uic
rusage time
meas tran start when v(div)=$threshold rise=1 td=2n
meas tran next when v(div)=$threshold rise=2 td=2n
meas tran fall when v(div)=$threshold fall=1 td=$&start
let search = next - 300e-12
meas tran terminal when v(xdivider.prescaled)=$threshold rise=1 td=$&search
let high_offset = fall - start - 5*period
let lead = next - terminal
set start_time = "$&start"
set high_offset = "$&high_offset"
set lead = "$&lead"
echo "div rises at $start_time, the terminal edge leads it by $lead"
set finished = $curplot
setplot const
destroy $finished

* placement 0 is 50 ps after the falling edge of div, placement 1 is centred
* on the terminal edge, where the first group is taken and the second is not
foreach placement 0 1
  foreach skew 100e-12 500e-12

    * set the expected cycles, A first in the first two changes and M first in the others
    let lengths = vector(9)
    let lengths[0] = 15
    let lengths[1] = 16 - 4*$placement
    let lengths[2] = 16
    let lengths[3] = 15 + 4*$placement
    let lengths[4] = 15
    let lengths[5] = 16 + 3*$placement
    let lengths[6] = 16
    let lengths[7] = 15 - 3*$placement
    let lengths[8] = 15

    * predict the rising edges of div
    let rises = vector(10)
    let rises[0] = $start_time
    let index = 1
    while index < 10
      let previous = index - 1
      let rises[index] = rises[previous] + lengths[previous]*period
      let index = index + 1
    end

    * place change j in cycle 2(j - 1), where div is high for 5 input cycles at
    * N = 15 and 8 at N = 16, and let each group arrive at the middle of its ramp
    let firsts = vector(4)
    let change = 0
    while change < 4
      let cycle = 2*change
      let following = cycle + 1
      let high = (5 + 3*(lengths[cycle] - 15))*period + $high_offset
      let after_fall = rises[cycle] + high + 50e-12
      let at_terminal = rises[following] - $lead - $skew/2
      let firsts[change] = after_fall + (at_terminal - after_fall)*$placement - 10e-12
      let change = change + 1
    end
    let seconds = firsts + $skew
    let stop = rises[9] + 200e-12

    * pass each time through a scalar, since $& takes no index
    let time = firsts[0]
    alterparam ta1 = $&time
    let time = firsts[1]
    alterparam ta2 = $&time
    let time = firsts[2]
    alterparam tm3 = $&time
    let time = firsts[3]
    alterparam tm4 = $&time
    let time = seconds[0]
    alterparam tm1 = $&time
    let time = seconds[1]
    alterparam tm2 = $&time
    let time = seconds[2]
    alterparam ta3 = $&time
    let time = seconds[3]
    alterparam ta4 = $&time
    reset
    echo "running placement $placement with a skew of $skew"
    tran 1p $&stop 0 1p uic
    rusage time

    * count every divided cycle from the first expected edge, in clock cycles
    let from = rises[0] - 100e-12
    let index = 1
    set sequence = ""
    while index < 10
      let first = -1
      let second = -1
      let next = index + 1
      meas tran first when v(div)=$threshold rise=$&index td=$&from
      meas tran second when v(div)=$threshold rise=$&next td=$&from
      if first < 0 or second < 0
        let count = $bad + 1
        set bad = "$&count"
        echo "missing edge $&next"
      else
        let cycles = floor((second - first)/$per + 0.5)
        set sequence = "$sequence $&cycles"
        if cycles ne 15 and cycles ne 16
          let count = $bad + 1
          set bad = "$&count"
        end
      end
      let index = index + 1
    end
    echo "cycles at placement $placement with a skew of $skew:$sequence"

    * read the bits taken at each terminal edge that ends a change's cycle
    let change = 0
    while change < 4
      let number = change + 1
      let following = 2*change + 1
      let edge = rises[following] - $lead
      let after = rises[following] + 100e-12
      meas tran pin_m1 find v(m1) at=$&edge
      meas tran pin_a0 find v(a0) at=$&edge
      meas tran taken_q3 find v(xdivider.xswallow.q3) at=$&after
      meas tran taken_s1 find v(xdivider.xswallow.s1) at=$&after
      meas tran taken_s0 find v(xdivider.xswallow.s0) at=$&after
      let m1_bit = pin_m1 gt half
      let a0_bit = pin_a0 gt half
      let q3_bit = taken_q3 gt half
      let s1_bit = taken_s1 gt half
      let s0_bit = taken_s0 gt half
      echo "change $&number: m1 $&m1_bit a0 $&a0_bit at the terminal edge, then q3 $&q3_bit s1 $&s1_bit s0 $&s0_bit"
      let change = change + 1
    end

    set finished = $curplot
    setplot const
    destroy $finished
  end
end
echo "bad_cycles = $bad"
rusage time
.endc

.end
