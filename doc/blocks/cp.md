# Charge pump

The charge pump (`circuits/cp.sp`) drives the loop's control voltage vctl from the PFD pulses and contains the loop filter (10 kOhm from vctl to vcm, 150 fF from vctl to vss). It steers currents that never switch off: its source and sink run all the time, and each PFD pulse turns its current into vctl, while between pulses both currents flow into a dummy node that a unity-gain buffer holds at vctl. Its current is set by a 6-bit DAC whose output is exactly proportional to the code, so the pump trim can measure the loop gain at a small code and scale it to any other. The pump has 117 transistors, every gate at 20 nm. A device that needs a long gate is a series stack of two 20 nm gates whose inner node carries its own wire load.

```
.subckt cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd vss
```

| Port | Direction | Function |
|---|---|---|
| up, upb | in | PFD up pulse and its complement. While up is high the pump sinks Icp from vctl, so vctl falls and the ring speeds up. Each drives one gate of the sink's steering drivers |
| dn, dnb | in | PFD down pulse and its complement. While dn is high the pump sources Icp into vctl, so vctl rises. Each drives one gate of the source's steering drivers |
| icp5 to icp0 | in | Binary pump code, Icp = code x 0.88 uA at tt with the present bias block (see the DAC below) |
| en | in | High enables the pump. Low gives no current in either direction |
| force_up, force_dn | in | Hold the pump as if up or dn were high, for the trim |
| vbn | in | Unit gate voltage from the bias block, also the gate of every DAC cascode |
| vcm | in | Rest point of vctl, the far end of the loop resistor, and the reference of the DAC's drain |
| vctl | out | Control voltage to the ring header |
| vdd, vss | supply | |

## Design

### DAC

Bit k of the DAC is 2^k unit fins of `nmos_rvt` under a cascode of 2^k fins of `nmos_slvt`, whose gate is vbn. Unit and cascode are each a stack of two 20 nm gates, the form that the bias block uses for the five units that make vbn, so every unit in the pump and in the bias block carries the same current at the same gate voltage and the same drain voltage. The DAC's current is then exactly proportional to the code, whatever the voltage on the DAC's output node. Each bit gate is driven from vbn by an inverter, so a selected bit sees exactly vbn and no switch sits in series with the unit devices. A PMOS pass device feeds vbn to the bit drivers and the cascode gates while the pump is enabled, and an NMOS pulls them to vss otherwise.

The current per unit depends on the bias block matching this form. With the bias block of this branch, whose unit is still a single l=40n device, a stacked pump unit carries 0.88 uA at tt (18.45 uA at code 21). With the stacked bias of commit af8c714 on the bias branch it carries 1.07 uA (22.48 uA at code 21, scaling error 0.56%, development run of `scripts/pump.py` at tt with that bias block).

### Source, sink and replica

The DAC current flows in a PMOS reference (Nmp_ref), whose gate pgate is driven by a reference amplifier so that node dac sits at vcm. The source device and the replica source share pgate. The reference drain reaches dac through a switch that is on, of the same size as a steering switch, so the reference sees the same drop as the source, and the source carries the DAC current exactly whenever vctl is at vcm, which is where the loop rests and where the trim's figure is taken.

The replica branch copies the output branch with its switches on: replica source, a PMOS switch, node replica, an NMOS switch and the replica sink. The error amplifier sets the gate of both sinks (ngate) so that node replica equals vctl. The replica sink then carries the source's current at the voltage of vctl, so the sink copies the source at any vctl, and the up and down currents match until the amplifiers run out of range (see the balance against vctl below). The sinks are stacks of two 20 nm gates at 32 fins, which keeps ngate between 0.27 and 0.40 V over codes 6 to 63 at ss, where the amplifier has gain. The amplifier outputs pgate and ngate each carry an ideal 200 fF capacitor, which keeps the gates steady against the pulses and sets the dominant pole of each loop. Both amplifier tails return to their own inverter (amp_return), so that en_n, which gates the reference and replica switches, carries no current and stays at vss.

Note that the reference amplifier compares dac with vcm and not with vctl. Compared with vctl, dac would follow vctl out of the amplifier's input range near vdd - 0.18 V, and a forced source current latched vctl near vdd (see the design failures below).

### Steering

Each current passes one of two `slvt` switches of 8 fins: into vctl while its pulse or its force input is high, into the dummy node otherwise. Four drivers set the switches, and each merges the side's force input, so a forced current passes exactly the switch that a pulse does.

| Driver | Gate | Inputs | Switch it drives |
|---|---|---|---|
| up_steer | NAND2 | upb, force_up_n | Nmn_sink_steer, sink into vctl, high while up or force_up |
| up_spill | NOR2 | up, force_up_on | Nmn_sink_spill, sink into the dummy node |
| dn_steer | NOR2 | dn, force_dn_on | Nmp_source_steer, source into vctl, low while dn or force_dn |
| dn_spill | NAND2 | dnb, force_dn_n | Nmp_source_spill, source into the dummy node |

Every driver is a minimum gate, with INVx1-size devices (3 fins) in its series pair too. It turns an 8-fin switch within the PFD's 27 ps pulse at ff, and no faster than the loop run's 4 ps step can follow.


Every PFD output drives exactly one gate, and a pulse and its complement each pass one gate on the way to their switches, so the two switches of a side change together. A skew of one inverter between them would cost about 0.26 fC a cycle against the spur budget of 0.4 fC, so the PFD gives up and upb (dn and dnb) through two stages each and aligns them (PFD note). In lock a pulse and its complement cross vdd/2 within 0.7 ps of each other.

### Dummy node and buffer

The dummy node carries 20 fF (scaled by cfactor) and a five-transistor buffer in unity gain: an `slvt` input pair of 8 fins with vctl on the non-inverting side, an `rvt` mirror of 8 fins, and a tail of 32 `rvt` fins with a single gate on ngate. The tail has one gate on ngate where the sink has two, so the buffer's current follows the pump's current at every code and corner and exceeds it, and the buffer can take a whole forced current. Between pulses the source and sink currents both reach the dummy node and cancel, so in lock the buffer carries almost nothing. While the pump is forced, the dummy node takes the other side's whole current, and the buffer then holds it within 30 to 220 mV of vctl (largest at code 63, development operating points at ss and ff). The forced current into vctl does not see that, since the other side's switch into vctl is held off with its full gate drive.

At every pulse the two switch nodes (source_drain and sink_drain) move from the dummy level to vctl and back, so an offset of the buffer leaves their charge on vctl. The lock bench measures about 0.7 to 1.25 aC for each millivolt of offset (below), and the buffer's pair sets the offset.

## Results

Every figure below comes from the schematic (ideal R and C, 0.15 fF of wire on every net unless wire 2 is stated), with the bias block of this branch included. A positive up current is sunk from vctl, and a positive down current is sourced into it. Mismatch and balance are (up - down) over their mean.

### Scaling against the calibration code

The trim forces the pump at the calibration code 6 and scales the code linearly to set the loop gain, so the figure is the trim's own error, the largest |I(k)/I(6) / (k/6) - 1| over the codes that the trim can choose (12 to 63), with vctl held at vcm. The sign-off bench `pump` (`scripts/pump.py`, a command bench on the bias and cp cells) sweeps code 6 and codes 12 to 63, forcing up and down at each. The rows pump_scaling and pump_scaling_2x hold it to 2.5% at every corner. The figures below come from `signoff sim signoff/pll.toml pump --corner C` at commit 616419d, which runs both wire loads.

| Corner | Up (%) | Down (%) | Worst code | Up current at codes 6, 21, 63 (uA) | CPU, wire 1 and 2 (s) |
|---|---|---|---|---|---|
| tt | 0.59 | 0.32 | 63 | 5.29, 18.45, 55.24 | 36, 41 |
| ss | 1.13 | 0.60 | 63 | 6.32, 21.96, 65.58 | 35, 34 |
| ff | 0.64 | 0.37 | 63 | 4.89, 17.05, 51.01 | 46, 49 |

The doubled wire load changes only capacitance, so every DC figure at wire 2 equals the one at wire 1. The remaining error grows with the code because the two amplifiers have a gain of a few tens, so their input offsets move by a few millivolts as pgate and ngate move with the current.

### DC currents

`benches/cp_dc.sp` holds vctl with a source at vcm - 80 mV, vcm and vcm + 80 mV, forces the pump up or down, and removes the loop resistor current. It then sweeps the held vctl from 0 to vdd with the pump forced at code 6, as in the trim, and finds where the holding source carries no current, which is where vctl settles with the loop resistor alone. Each forced point must be found once, and was at every corner. The figures come from `signoff sim benches/crossings.toml cp_dc --corner C` at commit 616419d (12 to 17 s of CPU a run).

| Corner | Code | vcm - 80 mV | vcm | vcm + 80 mV | Largest mismatch (%) |
|---|---|---|---|---|---|
| tt | 21 | 19.29, 19.28 | 18.45, 18.45 | 17.48, 17.48 | 0.07 |
| tt | 63 | 56.93, 56.94 | 55.24, 55.27 | 52.65, 52.75 | 0.20 |
| ss | 21 | 22.66, 22.63 | 21.96, 21.95 | 21.02, 21.00 | 0.14 |
| ss | 63 | 68.38, 68.41 | 65.58, 65.67 | 60.05, 60.51 | 0.76 |
| ff | 21 | 18.25, 18.23 | 17.05, 17.04 | 15.76, 15.75 | 0.09 |
| ff | 63 | 53.15, 53.15 | 51.01, 51.03 | 48.27, 48.31 | 0.10 |
| ss, passives 0.85 | 21 | 32.30, 32.23 | 31.52, 31.51 | 30.31, 30.34 | 0.19 |
| ss, passives 0.85 | 63 | 97.95, 98.87 | 93.74, 94.19 | 85.18, 85.94 | 0.94 |
| ff, passives 1.15 | 21 | 12.90, 12.88 | 11.91, 11.90 | 10.93, 10.90 | 0.25 |
| ff, passives 1.15 | 63 | 37.52, 37.51 | 35.63, 35.63 | 33.45, 33.45 | 0.04 |

Each current pair is up, then down, in uA. The rows with passives at 0.85 and 1.15 are the crossings ss_fast_rc and ff_slow_rc of benches/crossings.toml.

| Figure at code 6 | tt | ss | ff | ss, passives 0.85 | ff, passives 1.15 |
|---|---|---|---|---|---|
| vctl forced up, found once at (V) | 0.290 | 0.242 | 0.323 | 0.202 | 0.339 |
| vctl forced down, found once at (V) | 0.397 | 0.392 | 0.407 | 0.363 | 0.418 |
| vcm (V) | 0.346 | 0.321 | 0.367 | 0.286 | 0.380 |
| Calibration sum against twice the current at vcm (%) | +0.21 | -0.04 | +0.38 | -0.12 | +0.41 |
| Shift of vcm between the two forced points (mV) | 1.2 | 5.0 | 0.4 | 6.8 | 0.3 |
| Idle pump supply current (uA) | 95.6 | 108.4 | 91.2 | 141.2 | 65.1 |

The calibration sum is the sum of the two forced currents at the points where vctl settles, which is what the trim measures, against twice the current at vcm, which is what the loop sees in lock. The shift of vcm is kept out of it. It comes from the output resistance of the vcm buffer in the bias block (384 Ohm at ss), which the forced currents see in series with the loop resistor. The idle supply current now includes the source and sink, which run all the time, and the dummy buffer.

### Balance against vctl

The same bench sweeps the held vctl from vcm - 250 mV to vcm + 250 mV in 1 mV steps at codes 21 and 63, forced each way, and walks out from vcm on each side to the first point where the up and down currents differ by 2% of their mean. That point ends the range that the model may use in place of its clamp at vcm +/- 80 mV. Within it the balance in % is fitted, with x = vctl - vcm in mV and the edges x_low and x_high, by

b(x) = b0 + b1 x + a_low exp((x_low - x)/w_low) + a_high exp((x - x_high)/w_high)

from the samples that the bench prints every 20 mV (`scripts/pump.py --fit` on the bench's log, which tries knee widths from 4 to 80 mV). An edge marked beyond -245 mV lies past the sweep's end, and its knee then gives the balance there. The runs are those of the DC currents above.

| Corner | Code | x_low (mV) | x_high (mV) | b0 (%) | b1 (% per V) | a_low (%), w_low (mV) | a_high (%), w_high (mV) | rms of the fit (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 21 | beyond -245 | +173 | +0.046 | -0.32 | +0.83, 25.0 | -2.19, 19.5 | 0.004 |
| tt | 63 | beyond -245 | +136 | -0.058 | -0.41 | +0.99, 30.5 | -1.56, 21.5 | 0.009 |
| ss | 21 | -218 | +231 | +0.226 | +1.29 | +2.07, 43.0 | -2.12, 80.0 | 0.176 |
| ss | 63 | -198 | +105 | -0.115 | -0.91 | -2.00, 15.0 | -1.74, 25.0 | 0.005 |
| ff | 21 | beyond -245 | beyond +245 | +0.092 | +0.65 | +0.32, 80.0 | -1.19, 58.5 | 0.043 |
| ff | 63 | beyond -245 | +159 | -0.042 | -0.50 | +0.45, 18.0 | -1.99, 15.5 | 0.007 |
| ss, passives 0.85 | 21 | -191 | +151 | -0.004 | -0.39 | +1.96, 45.5 | -1.81, 22.0 | 0.017 |
| ss, passives 0.85 | 63 | -104 | +111 | -0.401 | +1.48 | -1.35, 24.0 | -1.69, 34.0 | 0.005 |
| ff, passives 1.15 | 21 | beyond -245 | +149 | +0.133 | -0.03 | +0.30, 5.0 | +2.07, 25.5 | 0.011 |
| ff, passives 1.15 | 63 | beyond -245 | +169 | +0.010 | -0.28 | +0.18, 18.5 | -2.05, 17.0 | 0.002 |

The range holds vcm +/- 80 mV at 0.665 V with at least 24 mV to spare, at ss 125 C (sign-off corner ss) and at ff -40 C (sign-off corner ff), and at both crossings with the passives at the other end. It is narrowest at code 63 with fast passives at ss (94 uA), from -104 to +111 mV. Each knee term falls by a factor e for every w mV inside its edge, so two knee widths inside an edge the balance is within about 0.3% of its linear part. Above vcm the balance breaks where the source and its replica leave saturation and the error amplifier holds the replica less tightly at vctl (4.6 mV off at vcm + 80 mV at ss and code 63, in a development operating point). Below vcm it breaks first at the largest currents, where the sinks run out of headroom: 24 fins in place of 32 put the low edge at -72 mV at code 63 with fast passives at ss (see the design failures). At ss and code 21 the balance swings to -1.39% at +194 mV and back to +2.6% at +232 mV before it breaks, so its fit is loose there (rms 0.18%). The model should take the edges at the code in use.

### Net charge in lock

`benches/cp_lock.sp` drives the PFD itself with ref and div from equal 15 ps edges through kit-sized inverters at 250 MHz, so up and dn pulse together for the PFD's reset width, at code 21, and takes the net charge per cycle from the mean loop resistor current over the last eight of 16 cycles. Every supply ramps from zero over 100 ps. The figures come from `signoff sim benches/crossings.toml cp_lock --corner C --at wire=W` at commit feef18e.

| Corner, wire | Net charge per cycle (fC) | up and dn width at vdd/2 (ps) | upb against up at the rise and the fall (ps) | dummy - vctl (mV) | Pump supply current (uA) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, 1 | -0.0057 | 35.63, 35.59 | -0.44, +0.20 | -0.55 | 96.1 | 111 |
| tt, 2 | -0.0061 | 43.99, 43.94 | -0.27, +0.39 | -0.55 | 96.2 | 116 |
| ss, 1 | -0.0067 | 48.89, 48.85 | -0.67, +0.21 | -0.31 | 108.7 | 112 |
| ss, 2 | -0.0062 | 61.37, 61.32 | -0.40, +0.49 | -0.31 | 108.8 | 111 |
| ff, 1 | -0.0045 | 26.94, 26.90 | -0.35, +0.20 | -0.33 | 91.7 | 112 |
| ff, 2 | -0.0049 | 32.58, 32.53 | -0.25, +0.34 | -0.34 | 91.8 | 107 |

The skew columns give the time by which the crossing of up follows that of upb, first where up rises and upb falls, then where up falls and upb rises. dn and dnb stay within 0.65 ps of each other in the same way. The vctl ripple over the last cycle is below 0.3 uV at every corner, since both currents reach vctl together. For scale, the same bench at tt with div 100 ps late gives -1.83 fC a cycle, and 100 ps early +1.81 fC (development runs at commit ad3de0e).

### Buffer offset under mismatch

`scripts/pump.py --buffer --corner C` runs the lock bench three times, with the buffer's input pair nominal and with a threshold shift (delvtrand) of +20 mV on Nmn_buffer_vctl and -20 mV on Nmn_buffer_dummy, and the reverse. Its offset is the mean of dummy - vctl over the last eight cycles. The figures come from commit feef18e at wire 1.

| Corner | Offset, nominal / +20 / -20 mV a side (mV) | Net charge, nominal / + / - (fC) | Charge per mV of offset (aC) | CPU (s) |
|---|---|---|---|---|
| tt | -0.55 / +35.5 / -36.7 | -0.006 / +0.031 / -0.041 | 1.00 | 350 |
| ss | -0.31 / +34.5 / -35.3 | -0.007 / +0.019 / -0.031 | 0.72 | 356 |
| ff | -0.33 / +35.9 / -36.6 | -0.004 / +0.043 / -0.048 | 1.25 | 355 |

A shift of 20 mV a side (40 mV between the pair) gives an offset of 35 to 37 mV. At 3 sigma of the pair's difference (85 mV at 20 mV a device) the offset reaches about 78 mV, which leaves up to 0.10 fC a cycle (ff), and with the net charge above the pump stays under 0.11 fC of the spur budget's 0.4 fC. The PFD's own balance under mismatch adds to this (PFD note).

### Forced point with the clocks running

`scripts/forced_point.py` is a development bench for the trim's forced point. It forces the pump at code 6 with the PFD disabled (en low), the bias block, the sampler as the second load on ref and div, and the ring running at band 8, fine 512 on vctl, the pump's next stage. ref and div are quiet for 14 ns and then run at 250 MHz, each through 200 Ohm and two kit-sized inverters with 20 ps edges, div 150 ps behind ref. The forced current is read from the loop resistor, over the last 8 ns of the quiet part and the last three cycles of the running part.

| Corner, direction | Quiet (uA) | Running (uA) | Change (%) | vctl shift (mV) | Quiet drift (mV) | Largest up, dn (mV) | vctl ripple (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, up | 5.548 | 5.548 | -0.010 | +0.006 | +0.016 | 0.13, 0.11 | 0.75 | 142 |
| tt, down | 5.046 | 5.046 | +0.010 | +0.005 | -0.002 | 0.11, 0.13 | 0.64 | 141 |

`scripts/forced_point.py` still instantiates the DCO with four band bits, which the present five-bit DCO refuses ("Too few parameters for subcircuit"). The figures above come from a copy of it at commit feef18e with band4 added and the ring at band 16, fine 512, run outside the repository at wire 1. The quiet drift is the change of the mean vctl between the two halves of the quiet window, which shows that the forced point had settled before the clocks started. The forced currents differ from those at vcm (5.29 uA at tt) because vctl settles 51 to 56 mV away from vcm, where the pump follows its slope against vctl. While the pump is forced, the dummy node carries the other side's whole current through the buffer, and the forced current into vctl still moved by 0.01% at most when the clocks started. On the source-switched pump (commit c145f85) the same bench moved it by at most 0.006% at tt, ss and ff. ss and ff were not run on the steering pump.

### Current per code

`scripts/pump.py --table` prints the current of every code from 1 to 63 with vctl held at vcm. The trim's model fit measures the currents itself, and the unit current moves when the bias block's stacked unit lands (see the DAC above), so no table is kept here. At tt the up current is 5.29 uA at code 6, 18.45 uA at code 21 and 55.24 uA at code 63 with the bias block of this branch.

## On the stacked bias

The tables above were taken with the pump's own branch, whose bias unit still had long gates. With the stacked and filtered bias (commit 9603ac6) a unit carries 1.07 uA at tt, 1.23 uA at ss and 1.03 uA at ff, and the figures move as below.

At ss the operating point at code 12 stopped 3.6 mV off on ngate and read 15.98 uA up against 14.84 uA down, 7.09% off the scaling, and a transient from that point settled to 14.86 uA within 100 ns. A relative tolerance of 1e-4 found the right point at ss but made the operating point fail at ff, so the scaling bench settles in time instead (see the scaling bench below). The DC bench keeps its operating points, with the tolerance at 1e-4, which works there at every corner it runs.

| Corner | Scaling up, down (%) | Up current at codes 6, 21, 63 (uA) | CPU, wire 1 and 2 (s) |
|---|---|---|---|
| tt | 0.57, 0.30 | 6.44, 22.48, 67.28 | 114, 113 |
| ss | 1.27, 0.65 | 7.46, 25.95, 77.34 | 101, 102 |
| ff | 0.61, 0.35 | 6.24, 21.75, 65.09 | 125, 126 |

These come from `signoff sim signoff/pll.toml pump --corner C` on the bench of commit 1b626f5, which read every code from its own operating point. The balance edges of the DC bench (`signoff sim benches/crossings.toml cp_dc --corner C`, then `scripts/pump.py --fit`) and vcm's output resistance, which the DC bench prints, are:

| Corner | Code 21: low, high edge (mV) | Code 63: low, high edge (mV) | Current at code 63 (uA) | vcm output resistance (Ohm) |
|---|---|---|---|---|
| tt | beyond -245, +154 | beyond -245, +127 | 67.3 | 103 |
| ss | -226, +147 | -180, +90 | 77.3 | 412 |
| ff | beyond -245, +181 | beyond -245, +151 | 65.1 | 35 |
| ss, passives 0.85 | -213, +142 | -50, +99 | 114.7 | 375 |
| ff, passives 1.15 | beyond -245, +157 | beyond -245, +154 | 43.8 | 39 |

At ss (125 C, 0.665 V) and at ff (-40 C) the range holds vcm ± 80 mV at both codes. With fast passives at ss the unit current rises to 1.82 uA, and at code 63 (115 uA) the sinks run out of headroom 50 mV below vcm, short of the 80 mV. At code 21 the range there reaches -213 mV. Which code the trim chooses at that crossing was not run on these circuits, and at the sign-off ss corner the loop chose codes 31 and 32. vcm's output resistance at ss is 412 Ohm, where 384 Ohm was measured before the stacks.

The lock bench (`signoff sim benches/crossings.toml cp_lock --corner C --at wire=W`) gives:

| Corner | Net charge, wire 1 and 2 (fC a cycle) | dummy - vctl (mV) | up width, wire 1 and 2 (ps) |
|---|---|---|---|
| tt | +0.0031, +0.0033 | -1.46 | 35.6, 44.0 |
| ss | +0.0923, +0.0927 | -1.78 | 48.9, 61.4 |
| ff | -0.0067, -0.0068 | -1.07 | 26.9, 32.6 |

The net charge at ss grew from -0.0067 fC to +0.092 fC with the larger unit current, a quarter of the 0.4 fC budget, and its cause was not looked into. The buffer's offset accounts for about 0.002 fC of it. The loop runs at ss meet their spur rows at -62.7 to -63.6 dBc (loop bench note).

### Scaling bench

The bench forces the pump one way and steps the code through 6 and 12 to 63 in a single transient, then does the same forced the other way. The first code of each transient settles for 60 ns from its operating point, as every code did when each had its own operating point and transient. Each later code follows the one before through 20.3 ps edges on the code inputs and settles for 30 ns, and its current is read as the mean over the last 2 ns, where trap's step-to-step ringing of about 0.02% of the current (tt) cancels. A code fails the bench if that mean differs by more than 0.05% from the mean over the same span 5 ns earlier. The step is at most 0.2 ns, as before, with the charge tolerance at 1 aC (chgtol=1e-18), so that the truncation error shortens it while the bit drivers switch.

In a development run at ss on the circuits of commit c504025, which held every code for 40 ns (with 0.1 ns edges), the current after each code edge rang with a period of about 5 ns and stayed within 0.49% of its value at the end of the code after 15 ns, 0.10% after 20 ns, 0.025% after 25 ns and 0.005% after 30 ns. The step from 6 to 12 rings the longest. Two runs, one for each direction, replace 106 operating points and transients, and two operating points remain, with two more for the idle point.

| Corner, wire | Scaling up, down (%) | Up current at codes 6, 21, 63 (uA) | Down current at codes 6, 21, 63 (uA) | CPU (s) |
|---|---|---|---|---|
| tt, 1 | 0.56984, 0.30291 | 6.4447, 22.479, 67.284 | 6.4329, 22.474, 67.341 | 35.4 |
| tt, 2 | 0.56983, 0.30292 | 6.4447, 22.479, 67.284 | 6.4329, 22.474, 67.341 | 45.4 |
| ss, 1 | 1.2704, 0.64723 | 7.4602, 25.948, 77.337 | 7.4340, 25.935, 77.552 | 37.1 |
| ss, 2 | 1.2704, 0.64724 | 7.4602, 25.948, 77.337 | 7.4340, 25.935, 77.552 | 36.8 |
| ff, 1 | 0.60507, 0.35008 | 6.2367, 21.749, 65.089 | 6.2242, 21.741, 65.126 | 35.9 |
| ff, 2 | 0.60506, 0.35007 | 6.2367, 21.750, 65.090 | 6.2242, 21.741, 65.126 | 40.0 |

These come from `signoff sim signoff/pll.toml pump --corner C --at wire=W -j 1` with the files of commit 3dbf2f5, run before that commit was made. The runs at tt and ss with wire 1, repeated on the commit, gave every figure above again in 34.5 and 34.0 s. The bench of commit c504025 gave at tt with wire 1 0.56989% up and 0.30300% down in 122.3 s, and at ss with wire 1 1.2701% up and 0.64684% down in 100.6 s, with every current at codes 6, 21 and 63 as above within 0.001 uA (runs of `signoff sim signoff/pll.toml pump --corner C --at wire=1`). The scaling moved by -0.00005 and -0.00009 percentage points at tt, and by +0.0003 and +0.0004 at ss, which is the residue of each code's settling from the one before: every current of both runs lies within 0.004% of the one read from its own operating point. No row's verdict changed.

## Corners run

The scaling bench ran at tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives 1.15) and ff (0.735 V, -40 C, passives 0.85), each at wire 1 and 2. The DC bench, with its balance sweep, ran at tt, ss, ff and the crossings ss_fast_rc and ff_slow_rc, at wire 1. The lock bench ran at tt, ss and ff at wire 1 and 2, and the buffer-offset runs at tt, ss and ff at wire 1. The forced-point bench ran forced up and down at tt, at wire 1.

Not run on the steering pump: the crossings ss_cold and ff_hot_low, the lock bench at any crossing, mismatch of any device other than the buffer's input pair (no seeds were drawn for the pump), and the model benches benches/model/pump_dc.sp and pump_noise.sp outside the model bench. The whole loop runs on it (loop note).

## Design failures

- The first cut switched the outputs with transmission gates on vctl and forced the pump with single switches. The force switches dropped 86 mV (source) and 58 mV (sink), the mismatch reached 9.6% at code 63, and the sourced current stopped at 18 uA when the bench pulled vcm up. The switches were moved to the sources of the output devices, with full gate drive and copies in the replica branch.
- With source switches only on the output and replica branches, the reference diode had no matching degeneration, and the pump gave 15.7 uA at code 21 and 35 uA at code 63. An always-on switch of the same size was added to the reference diode.
- The first lock run had the pulse source inverted, so up and dn were held high for most of the cycle. The source polarity was corrected.
- The current per code fell as the code rose (DR-22). The DAC drain sat on the PMOS reference diode, so it fell from 0.39 V at code 6 to 0.19 V at code 63 (tt), while the bias unit's drain sat at 0.35 V, and the diode's source-drain voltage rose from 0.29 V to 0.40 V while the source device saw vdd - vctl. The two effects were about equal, and the pump bench gave 13.8% up and 13.2% down at tt, and about 26% at ss (development runs on the circuits of commit 0314441). Fixed with a cascode on every bit with its replica in the bias block, and the reference drain held by an amplifier.
- The two amplifier tails returned to en_n, whose 4 uA lifted en_n by 12 mV. The always-on switches of the reference and replica then dropped more than the pulse switches, which cost 0.5% of up/down balance. Fixed with a separate inverter for the tails.
- With the reference at rvt nfin=16 and 12-fin switches, pgate fell to 0.14 V at code 63 at ss, the reference amplifier ran out of output range, and the up current scaled within 4.8% at ss. The reference, source and replica became lvt and the switches grew to 16 fins.
- With the sink at l=20n, ngate sat at 0.26 V at code 6 at ss, only 0.1 V above the error amplifier's tail, the amplifier lost gain, and the up current scaled within 1.24% at ss. The sink and replica became l=40n nfin=24, which gave 0.91%, and are now stacks of two 20 nm gates (DR-31).
- Larger output devices (32 lvt fins with 24-fin switches, and a separate force switch beside each pulse switch) raised the net charge in lock of the source-switched pump from 0.033 fC to 0.127 fC at tt and 0.276 fC at ss, because each open switch left its internal node draining through the output device for the rest of the cycle. The two sides' tail charges cancelled only at one pair of sizes, and with fast passives at ss and wire 2 they left 0.153 fC (DR-36). The steering pump keeps both devices on, so no node drains into vctl between pulses.
- With the reference amplifier holding dac at vctl, the forced-point bench at tt started with vctl at 0.65 V, the ring stopped, and 30.7 uA forced down at code 6. Above about 0.52 V the amplifier's input pair left saturation, pgate fell and the source current rose to 40 to 60 uA, which meets the loop resistor line a second time. The reference amplifier now compares dac with vcm, and the DC bench checks that each forced point of the trim is found once over 0 to vdd.
- The operating points of the scaling, DC, forced-point and start-up benches failed at ff, because the cascode source of a bit that is off, and of the bias unit while the bias block is off, floats. The benches set a 10 GOhm shunt on every node, which leaks 40 pA at most.
- The source-switched pump used only upb and dn of the PFD, so up and dnb drove nothing but their wire and switched within one 4 ps step at each PFD reset, and at ff with wire 1 runs of the whole PLL stopped there with "Timestep too small" (loop note, The ff stop). In the steering pump every PFD output drives one gate (DR-36). The whole loop has not been run on it.
- The steering drivers first had series pairs of twice INVx1 (6 fins). At ff and -40 C they pulled a switch gate through the rail in under 3 ps, and the whole loop at a 4 ps step stopped there with "Timestep too small" at the end of a PFD pulse (loop note, The ff stop), so ff ran at 2 ps and over the loop run's CPU budget. With minimum gates the lock bench gives -0.0039 fC a cycle at ff against -0.0067 fC, and +0.108 fC at ss against +0.092 fC, with the pulse widths within 0.7 ps (`signoff sim benches/crossings.toml cp_lock --corner C`, commits c91da23 and 703eee5), and every loop corner runs at 4 ps.
- The PFD gave upb one inverter ahead of up, which the source-switched pump absorbed by using only one of each pair. A steering pump needs both at once, and one inverter of skew would leave about 0.26 fC a cycle (DR-47). Each PFD output now passes two stages.
- With the sinks and replica at 24 stacked fins, the sinks ran out of headroom at code 63 with fast passives at ss (94 uA): the balance stood at -0.85% at vcm and broke 2% at vcm - 72 mV, short of the 80 mV compliance (cp_dc at commit ad3de0e, crossing ss_fast_rc). At 32 fins the edge lies at -104 mV, at 40 fins at -122 mV, and in the same crossing the low edge at code 21 moved from -217 to -191 and -183 mV, because ngate sits lower at small codes. 32 fins was kept.
- The lock bench's operating point failed at ff (0.735 V, -40 C) with "trouble with node ref", with only the PFD's supply ramped, and also with the PFD's enable ramped with it. Every supply of the bench now ramps from zero over 100 ps, and tt moved by under 0.0001 fC.
- At ss the scaling bench's operating point at code 12 stopped 3.6 mV off on ngate, where a transient settles, and read 7.09% of scaling error. The bench now lets each code settle in a transient (scaling bench).
- Stepping the code within one transient of the scaling bench stopped with "Timestep too small" at a code edge, at tt and at ff (at code 12 and at code 24 with wire 2), with 0.1 ns and 20 ps edges and with up to 500 Newton iterations a point. At the default charge tolerance of 10 fC the truncation error never shortened the step, which grew to 0.2 ns while the bit drivers switched. With the tolerance at 1 aC every corner and wire load ran.
- The model's pump noise deck and network deck failed their operating points at ff (network also at ss) with the steering pump, which stopped the model fit; the first clean-clone CI check of commit 7e95f0e lost every model row at ff that way. Both decks now shunt every node with 10 GOhm, as the pump's own decks do.
