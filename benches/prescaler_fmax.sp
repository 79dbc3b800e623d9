Prescaler highest working frequency

.include ../circuits/prescaler.sp

.subckt inverter in out vdd vss fins=3
Nmp out in vdd vdd pmos_rvt l=20n nfin={fins}
Nmn out in vss vss nmos_rvt l=20n nfin={fins}
.ends inverter

.csparam vdd={vdd}

* supplies, the prescaler on its own
Vdd vdd 0 {vdd}
Vdd_prescaler vdd_prescaler 0 {vdd}

* clock through the clock buffer's last two stages, period set per run
Vclock_source clock_source 0 pulse(0 {vdd} 20p 15p 15p 85p 200p)
Xdrive1 clock_source clock_b vdd 0 inverter fins=3
Xdrive2 clock_b clk vdd 0 inverter fins=6

* mode control from the swallow counter's gate
Vmc mc_source 0 0
Rmc mc_source mc 1k

Xprescaler clk mc out vdd_prescaler 0 prescaler

* swallow counter input
Xload out load vdd 0 inverter

.control
save v(out) i(vdd_prescaler)
let half = vdd/2
set threshold = "$&half"
set supply = "$&vdd"
set fmax = 0
set broken = 0

* step the clock up until either modulus miscounts
foreach ghz 3 5 5.5 6 7 8 9 10 11 12 13 14 15 16
  foreach modulus 4 5
    if $broken = 1
      continue
    end
    let period = 1e-9/$ghz
    let width = period/2 - 15e-12
    let level = $supply*($modulus - 4)
    let stop = 50*period
    let settle = 20*period
    set per = "$&period"
    alter @vclock_source[pulse] = [ 0 $supply 20e-12 15e-12 15e-12 $&width $&period ]
    alter vmc = $&level
    echo "running $ghz GHz, divide by $modulus"
    tran 0.5p $&stop 0 0.5p uic

    * skip the start from zero, then time five output cycles
    * preset every result so that a failed measure reads as a failure
    let first = -1
    let sixth = -1
    let current = 0
    meas tran first when v(out)=$threshold rise=1 td=$&settle
    meas tran sixth when v(out)=$threshold rise=6 td=$&settle
    meas tran current avg i(vdd_prescaler) from=$&first to=$&sixth
    let ratio = 0
    if first > 0 and sixth > 0
      let ratio = (sixth - first)/5/$per
    end
    if abs(ratio - $modulus) > 0.02
      set broken = 1
      echo "miss at $ghz GHz, divide by $modulus reads $&ratio"
    end
    if $ghz = 5
      let microamps = -1e6*current
      echo "idd_ua_5ghz_div$modulus = $&microamps"
    end
    set finished = $curplot
    setplot const
    destroy $finished
  end
  if $broken = 0
    set fmax = $ghz
  end
end
echo "fmax_ghz = $fmax"
.endc

.end
