# Loop bench

The loop bench (`scripts/loop.py`, bench `loop` of `signoff/pll.toml`) runs the whole PLL on transistors at one corner. It takes the corner's header and the cells from signoff, measures the blocks that it needs, and then runs the closed loop at N = 20 for 300 ns with a time step of at most 1 ps.

## Sequence

1. The integral path is compiled for `d_cosim` (Icarus) into the run folder.
2. Open-loop runs of the whole core (PFD off, pump idle, bias settled at the operating point) find the band whose mid-scale frequency lies nearest 5 GHz by a binary search over the four band bits. Two more runs at fine codes 256 and 768 give the fine slope, from which the fine code for 5 GHz is interpolated.
3. Two runs with the pump forced up and then down give the ring gain Kv/f from the shift of vctl and of the frequency. They also check the sign chain: forcing up must lower vctl and speed the ring, or the bench stops. The pump code is set so that G = Icp R Kv/f = 0.23, which puts the bandwidth near 10 MHz.
4. A phase probe runs the preset core with the PFD off and one reference edge, and finds the time of a divided edge and the delay of the reference path.
5. The closed loop starts from the preset codes with the fine code 12 LSB below its target, vctl at vcm, and the first reference edge placed 100 ps ahead of the divided edge. The integral path starts at 0.5 LSB a cycle (`ki_start` = 4) and halves its gain at every sign change. The PFD is enabled 1.5 ns before the first reference edge.

The reference enters from a PWL source with 20 ps edges through 200 Ohm into an INVx1 and an INVx2 of the kit. The fine code leaves the logic through `dac_bridge` elements and kit INVx1 inverters, and the sampler's decision enters it through a kit INVx1 and an `adc_bridge`. clk_out drives 30 fF.

## Figures

| Figure | Meaning |
|---|---|
| locked | 1 when, over the last 40 reference cycles, the phase error stays within 10 ps of its final value, the final value lies within 15 ps of zero, and the sampler gives decisions of both signs |
| settle_ns | Time from the first reference edge to the first cycle after which the phase error stays within 10 ps of its final value |
| spur_dbc | Reference spur of clk_out over the last 40 cycles, from the phase modulation of its edges at 250 MHz |
| power_mw | Mean power from the core's supply over the last 40 cycles. The reference inverters, the boundary inverters and the logic are on a separate supply and are not included |
| initial_error_ps, final_error_ps | Phase error (divided edge less reference edge, positive when div lags) at the first cycle and over the last ten |
| kvf_per_v, icp_code, band, fine_target, fine_preset | The measured ring gain and the codes chosen from it |
| cpu_s, runs | CPU time of all the ngspice runs of the bench, and their count |

The phase error is measured between the reference and divided clocks at the PFD's inputs. The spur is a noiseless estimate: it holds the deterministic ripple only.

## Sign run

The bench `sign` (`make sign`, which runs `signoff sim signoff/pll.toml sign --corner tt` and checks the figures with `scripts/check_sign.py`) presets the codes at the measured target with no phase error, moves every reference edge 20 ps earlier from cycle 3 (div lags) and 40 ps later from cycle 13 (div leads by 20 ps), and checks the sign of the correction at vctl and at the fine code. vctl is judged over the cycle after each step against the two before it. The fine code is judged by the change across a straight-line fit over the eight cycles that follow the logic's two-cycle latency, because the modulator toggles the code by one LSB and can hide a drift of a fraction of an LSB a cycle over fewer cycles.

With the present gains (development run at tt on the circuits and logic of commit a655923, with its cycles measured again by the fit of commit 77a1588), vctl fell by 1.23 mV after the lagging step and rose by 2.49 mV after the leading step, and the fine code drifted by +2.25 LSB and -1.25 LSB. The run took 2058 s of CPU. The clean-clone CI check of commit 4cf72f5 gave the same figures and passed (2034 s). In the clean-clone CI check of commit 077c425, with the integral path starting at 2 LSB, vctl moved by -0.91 and +2.10 mV and the code by +2 and -4 LSB (2082 s).

## Transistor runs

The present bench locks the loop at tt. The table lists the development runs (`signoff sim` of a copy of the configuration with the bench's options as variables, on the circuits and logic of commit a655923) that chose the integral path's start gain, the pump code and the preset offset. The bench's defaults are those of the first row.

| Corner | ki_start (gain) | G target, pump code | Preset offset | locked | settle_ns | Final error | Spur | Power | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 (0.5 LSB) | 0.23, 25 | -12 LSB | 1 | 112 | -0.3 ps | -64.3 dBc | 0.311 mW | 73 min |
| tt | 4 (0.5 LSB) | 0.25, 27 | -12 LSB | 1 | 112 | -1.3 ps | -64.2 dBc | 0.314 mW | 74 min |
| tt | 4 (0.5 LSB) | 0.23, 25 | -8 LSB | 1 | 80 | -2.0 ps | -61.4 dBc | 0.312 mW | 74 min |
| tt | 4 (0.5 LSB) | 0.25, 27 | -8 LSB | 1 | 76 | -0.8 ps | -61.8 dBc | 0.315 mW | 72 min |
| ss | 4 (0.5 LSB) | 0.23, 35 | -12 LSB | 0 | 256 | -80.1 ps | -34.4 dBc | 0.276 mW | 73 min |
| ff | 4 (0.5 LSB) | 0.23, 21 | -12 LSB | 0 | 160 | +0.7 ps | -55.4 dBc | 0.406 mW | 75 min |

The clean-clone CI check of commit 4cf72f5 (`signoff run`, bench `loop`, the present defaults) repeated the tt, ss and ff rows to the digit, and added the doubled wire load: tt locked (settle_ns = 100, final error -1.9 ps, spur -65.2 dBc, 0.317 mW), ff locked (108 ns, 0.0 ps, -61.4 dBc, 0.413 mW), and ss failed as at wire 1 (final error -77.9 ps, spur -33.6 dBc). Each corner run took 62 to 65 minutes of CPU there.

The plot `doc/lock_transient_tt.png` is from the first row. At ff the loop converged to +0.7 ps but settled 20 ns after the window that the lock test leaves. At ss the sampler failed (see below), so the fine code climbed from 789 to 825 while div led by up to 87 ps.

Earlier runs started the integral path at 2 LSB with G = 0.21. In the clean-clone CI check of commit 077c425 the tt run converged but settled in 224 ns (locked = 0), and a run of commit a5b772a settled in 228 ns (locked = 0, final error +3.7 ps, spur -57.1 dBc, power 0.307 mW, 79 minutes of CPU).

## Development runs

The loop was first closed with every block replaced by its development model (`benches/behavioural/development_models.sp`: B-source and XSPICE models with the ports of the transistor blocks), through `signoff sim benches/behavioural/development.toml loop --corner tt`. The integral path ran in `d_cosim` as it does in the transistor run. With the integral path starting at 2 LSB and the fine code 12 LSB below its target, the loop locked (locked = 1, settle_ns = 108, final phase error 0.9 ps). With a start at 1 LSB (`-D KI=3`) it settled in 100 ns. These runs check the bench, the logic and its bridges, not the circuits, and give no sign-off figure.

The development models were then replaced by the transistor blocks. The first whole-transistor run stopped at its operating point, and a run with the transistor blocks and the development divider converged, which located the cause in the divider (see below).

## Design failures

- With the PFD enabled and no reference edge yet, every divided edge set the dn flop and the pump charged vctl. The open-loop runs then measured the ring at a wrong vctl, and the phase probe no longer matched the closed run. The PFD is now held off in the open-loop runs and enabled 1.5 ns before the first reference edge.
- The integral path stepped twice on some reference edges. The `adc_bridge` into the logic had two thresholds, and the unknown state between them reached Icarus as a second rising edge (0 to X, then X to 1). The bridge now has a single threshold at vdd/2.
- XSPICE delays that were whole picoseconds put events within rounding of the 1 ps time step, and a run aborted with "Timestep too small". Every bridge, gate and `d_cosim` delay is now off whole picoseconds (for example 3.3 ps and 60.4 ps).
- With the transistor divider in the deck, the operating point failed (gmin and source stepping, then the transient operating point). The dynamic nodes of the prescaler and the swallow counter have no DC path. A shunt of 10 GOhm on every node (`.options rshunt=1e10`) lets it converge, and leaks at most 70 pA, which no node of the loop notices. A shunt of 1 TOhm was not enough.
- The first closed loops on development models started the integral path at 8 LSB a cycle. From the 100 ps phase error the decisions changed sign only every 15 cycles or so, so the gain halved slowly, and the phase error still swung by 10 to 16 ps after 70 cycles, which missed the lock test in a 300 ns run. A run from preset codes near lock is a relock, not a cold start, so the bench started the integral path at 2 LSB (the acquisition gain input `ki_start`, which the register block will hold), and at 0.5 LSB since (below). A cold start keeps 8 LSB.
- The first whole-transistor runs aborted with "Timestep too small" at a falling edge of the reference, in the same place at every corner. ngspice steps by exactly the 1 ps maximum from each breakpoint, and the reference's PWL corners lay a whole number of picoseconds apart, so a step landed within rounding of the next corner. The corners are now 20.3 ps and 2000.41 ps apart, and every other PWL step in the deck is off whole picoseconds too. A trial with the corners shifted by half a picosecond ran past the failing edge; trials with gear integration or a capacitor at the reference input did not.
- The first sign run on transistors (tt) failed its check on the leading step: the fine code's mean over the ten cycles after the step stood 1.2 LSB above its mean before. The run had not started in lock. The fine code interpolated between codes 256 and 768 left the ring slow, the phase error grew from 0 to 40 ps before the first step, and the code was still climbing when the leading step came. The sign run now measures the ring once more at the interpolated code and corrects it, and it judges the fine code by its walk over the four cycles after the logic's two-cycle latency, which shows the direction of the correction whatever the code did before. vctl moved the right way at both steps in that run (-2.2 mV after the lagging step, +2.8 mV after the leading step).
- After the breakpoint fix, four of the six corner runs still aborted with "Timestep too small", between 238 and 263 ns, about 90 ps after a reference edge. The bridge into the logic fires on an analog time point, which lies a whole number of 1 ps steps after a breakpoint, and the path from there to the fine code's edges summed to exactly 65.0 ps (3.3 ps bridge, 60.4 ps logic, 1.3 ps inverter), so those edges landed within rounding of a time point. The inverter now takes 1.17 ps and the bridge's edges 15.3 ps, so no path sums to a whole picosecond. The two runs that finished (ss and ff at wire = 2) did not lock within 300 ns.
- In the clean-clone CI check of commit 077c425, the operating system killed the tt run at wire = 2 for want of memory. ngspice kept every node of every run, about 3.7 GB for 300 ns, and six corner runs with the sign run side by side exceeded the machine's 24 GB. The deck now saves only the vectors that the bench reads.
- In the same check the chosen fine code at tt (439) ran the ring at 4.972 GHz, 22 LSB below the 461 that 5 GHz needs, because the fine bank is not linear between the two codes that the bench interpolates. The loop run then started about 34 LSB off instead of 12. The bench now measures the ring once more at the interpolated code and corrects it (the sign run already did).
- The tt runs with the integral path starting at 2 LSB and G = 0.21 converged but settled in about 225 ns, after the window that the lock test leaves in 300 ns. A cycle model of the acquisition (`scripts/schedule.py`: proportional share G of the error taken off each cycle, the logic's gain schedule and modulator, and the ring following the code a cycle late) reproduces the phase errors of the a5b772a run within 1.6 ps RMS with G = 0.20. Each half swing of the bang-bang path lasts about 2 (1/G + 1) cycles whatever its gain, so every halving costs about 40 ns, and a start at 2 LSB needs four halvings before the swings fit in ±10 ps. The bench now starts at 0.5 LSB and aims the pump at G = 0.23, and the model then predicted settling in about 108 ns at tt, which the transistor run confirmed (112 ns). The model's sweep is printed by `python scripts/schedule.py`.
- The fitted proportional gain was 0.20 at pump codes 22 and 25 and 0.215 at code 27 (runs of the table above and of a5b772a), so the loop's gain grows less than in proportion to the pump code. This was not looked into further.
- The first development runs in a folder named with capitals stopped at once: ngspice lowercases the deck, the quoted path of the logic for `d_cosim` included, and Icarus could not open it. The deck now names the logic relative to the run folder, where ngspice runs.
- The sign run with the integral path starting at 0.5 LSB failed its check on the leading step: the fine code stood at the same value four cycles apart (464), although it fell by about 0.2 LSB a cycle, because the modulator toggles it by one LSB. The fine code is now judged by a straight-line fit over eight cycles (-1.25 LSB in the same run).
- At ss (0.665 V, 125 C) the sampler's output rises after a reference edge on which div leads, but falls again 1.24 ns later, while ref is still high, so the retiming flop reads div-lags at the next edge (closed run of the ss row above, edges at 270.8 and 274.8 ns). The cause is the evaluate node, which is held low by its charge alone while ref is high, beside the two slvt PMOS devices of its pull-up that leak at 125 C. Once it has risen part of the way, the slvt pull-down of the hold stage, chosen for its low threshold, discharges the hold node. A run of `benches/bbpd_offset.sp` with the ss header and three added measures of internal nodes shows it: 1.5 ns after a reference edge on which div leads by 100 ps, the evaluate node stands at 0.265 V (0.023 V at tt) and the hold node at 0.065 V, and every decision read 0.5 ns before the next edge is div-lags, whatever the skew. This is still open. The evaluate node needs a keeper (for example a weak NMOS to ground gated by the hold node) or rvt devices in its pull-up, and either changes the tt loop, so the fix waits for its own runs.
