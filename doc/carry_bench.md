# Carry glitch bench

The carry bench (`scripts/carry.py`, bench `carry` of `signoff/pll.toml`) steps the DCO's fine code by one across each major carry and measures how far the ring's phase strays over the next reference cycle from where an instant change of frequency would have put it. It covers finding DR-32 of the design review, in which the big bits of a binary fine bank settled late and moved the phase by 15 to 50 ps a cycle. The rows `carry_glitch` and `carry_glitch_2x` hold the worst step to 0.5 LSB at wire 1 and wire 2, at every corner.

## Stimulus

A run starts with the oscillator bench's speed probe (band 31 at fine 1023 and band 0 at fine 0, 3 ps step), whose period model gives the band that holds 5 GHz nearest its middle on a log scale. The DCO is then held in that band, with vctl at the rest point through the loop resistor and out loaded by the output buffer's first stage, as in the oscillator bench.

Every fine port (unit14 to unit0 and fine5 to fine0, from the shared code map) is driven by its own kit INVx1 (INVx1_ASAP7_75t_R) from an ideal edge of 15.3 ps, as the loop bench drives the code from the controller's output flops. All ports switch at the same instant. The supply ramps from zero in 50 ps and en rises at 100 ps.

The fine code walks through these pairs in order of code, each stepped up by one code and back:

| Pairs | Carry |
|---|---|
| 15/16, 31/32 | Binary bits 0 to 4, and all six binary bits |
| 63/64, 127/128, ..., 959/960 | Every unit boundary: one unit on and six binary bits off |
| 500/501 | None (the plain step) |

| Part | Length |
|---|---|
| Start, before the first window | 5 ns |
| Each measured step, before its window | 2.4 ns |
| Each move between pairs, before its window | 2 ns |
| Settled window after every state | 1.2 ns |

Because the pairs follow the code, each move between them switches one unit or a few binary bits. The 54 states take 190.2 ns at a fixed step of 4 ps, 50 steps a period at 5 GHz.

## Figure

The rising crossings of out at mid-swing are found on the cubic through the two samples either side of each crossing. A straight line of edge count against time, fitted over each settled window, gives the settled frequency and phase of that code. For a step at time t0 (the middle of the ideal edges), with settled frequencies f1 before and f2 after:

    moved   = phase_after(t0 + T) - phase_before(t0)
    glitch  = (f2 T - moved) / ((f2 - f1) T)

where T = 4 ns, and both phases are read from the fitted lines. The line after a step is fitted over its window, 2.4 to 3.6 ns after the step, and read at t0 + T, so the window need not wait for the end of the reference cycle, only for the ring to settle. Until commit 57a4233 each measured step held for the whole 4 ns before its window. The numerator is the phase lost against an instant change, and the denominator is one LSB, the step's own fractional frequency change times T, both in cycles. A positive glitch means the change took effect late. A step that takes effect d late gives d / T, so 0.5 LSB is a delay of 2 ns, or a phase error of half what one code moves in a cycle.

| Figure | Meaning |
|---|---|
| glitch_lsb | Largest magnitude of the glitch over every carry step, both directions |
| glitch_plain_lsb | Largest magnitude over the plain step 500/501, both directions. It shows what a one-code step does without a carry, and what the bench resolves |
| fine_step_min_pct, fine_step_max_pct | Smallest and largest one-code step measured, in % of frequency |
| return_max_pct | Largest change of a pair's low code's frequency between the window before its step up and the window after its step back, in % of the step |
| band, f_low_ghz, f_high_ghz | The band used, and its settled frequencies at fine 15 and fine 960 |
| points, cpu_s | Time points of both runs, and the CPU time of the script and ngspice |

Each step's glitch, fine step and return error are printed as the run goes. The bench exits non-zero, with a message and no figures, on a simulator error or abort, an unreadable or non-numeric waveform, a swing below 0.2 V, a lost or doubled edge (any period off the median by a factor of 1.6), a window with fewer than four edges, a step that moves the frequency by less than 0.001%, a return error above 50%, or a figure that is not a number.

A change that takes effect up to 2.4 ns late (0.6 LSB) reads true. One that takes effect later falls into the window, and then reads above 0.5 LSB in one direction or stops the bench with a step of no LSB (unit tests on a model ring, delays of 3 and 4.5 ns), so such a design cannot pass the rows.

The return error checks that the window after each move had settled. The curvature of a single window does not serve, because the time grid beats with the period: the crossing times carry about ±0.01 ps of error that repeats every five or six cycles, which a 1.2 ns window reads as a drift of up to 60% of a step at ff.

## Runs

Every figure below comes from `signoff sim signoff/pll.toml carry --corner C --out /tmp/carry-runs/C` for C in tt, ss and ff, which runs each corner at wire 1 and wire 2, on commit 6714dfc of the bench and the DCO of commit 3ba8b63 (six binary fine bits and fifteen units, each port behind an INVx1 in the DCO, the unit drivers of 64 fins). These are schematic runs.

| Corner, wire | Band | f at fine 15 to 960 (GHz) | glitch_lsb | Worst step (signed LSB) | glitch_plain_lsb | Fine step (%) | return_max_pct | Points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 28 | 4.529 to 5.633 | 6.01 | 192 to 191 (+6.01) | 0.11 | 0.0185 to 0.0297 | 8.1 | 66,610 | 197 |
| tt, 2 | 28 | 4.489 to 5.578 | 5.61 | 832 to 831 (+5.61) | 0.11 | 0.0177 to 0.0293 | 8.8 | 66,610 | 192 |
| ss, 1 | 31 | 4.610 to 5.529 | 14.10 | 384 to 383 (+14.10) | 0.27 | 0.0142 to 0.0255 | 9.0 | 66,610 | 187 |
| ss, 2 | 31 | 4.501 to 5.402 | 12.22 | 384 to 383 (+12.22) | 0.11 | 0.0145 to 0.0257 | 7.3 | 66,610 | 192 |
| ff, 1 | 20 | 4.405 to 5.509 | 4.05 | 768 to 767 (+4.05) | 0.05 | 0.0192 to 0.0307 | 13.1 | 66,610 | 222 |
| ff, 2 | 20 | 4.388 to 5.485 | 3.86 | 576 to 575 (+3.86) | 0.09 | 0.0175 to 0.0309 | 8.2 | 66,610 | 226 |

The present DCO misses both rows at every corner, and by the most at ss. The misses come from the unit boundaries, where one unit turns on while six binary bits turn off. Each unit's INVx1 inside the DCO drives 128 fins of driver gate, twice what bit 5's drives and 64 times bit 0's, so the unit likely settles after the binary bits and for a moment the bank holds the code 63 away (inferred from the sizes, since the internal nodes were not probed). Over the 30 unit steps of a run, 14 to 29 exceed 0.5 LSB, and their mean magnitude is 1.0 to 1.9 LSB at tt and ff and 4.4 to 4.6 LSB at ss. The binary carries 15/16 and 31/32 stay within 0.42 LSB except at ss with wire 2 (2.41 LSB) and ff with wire 2 (0.68 LSB). The plain step glitches by 0.05 to 0.27 LSB. In the edge times of a development run at tt, most of it is a kick at the instant of the step, from the charge that the switched bit couples into the ring node, so a carry cannot be expected to do better than that.

### On the repaired ring

The DCO with equal-delay drivers on every fine port (DCO note, commit 1cd9834) gave these figures (`signoff sim signoff/pll.toml carry --corner C` for C in tt, ss and ff on commit 1cd9834, beside the loop runs):

| Corner | glitch_lsb, wire 1 | glitch_lsb, wire 2 | glitch_plain_lsb, wire 1 and 2 | CPU (s), wire 1 and 2 |
|---|---|---|---|---|
| tt | 0.98 (191 to 192) | 0.73 | 0.29, 0.20 | 214, 218 |
| ss | 1.21 | 1.00 | 0.19, 0.20 | 210, 206 |
| ff | 0.55 | 0.54 | 0.08, 0.07 | 228, 231 |

The unit boundaries now scatter from -0.98 to +0.53 LSB at tt with wire 1, with both signs, and the binary carries 15/16 and 31/32 read 0.14 to 0.17 LSB there. Every figure is six to twelve times smaller than on the first cut, and every run still misses the 0.5 LSB row, so `carry_glitch` and `carry_glitch_2x` stay in `signoff/pending`. The third attempt at the residue, slower and skewed code edges at tt, is in the DCO note.

### Window after a step

The 2.4 ns were chosen on the waveforms of the runs at tt and ss with wire 1 of commit c504025, whose windows started 4 ns after each step. Each step's glitch was read again with the line after the step fitted over a 1.2 ns window that starts earlier, against the glitch of the 4 ns window (development analysis of those runs' steps.txt).

| Window start after the step | 0.5 ns | 1.0 ns | 1.5 ns | 2.0 ns | 2.4 ns | 3.0 ns |
|---|---|---|---|---|---|---|
| tt, rms / largest difference of the 36 glitches (LSB) | 0.027 / 0.072 | 0.032 / 0.086 | 0.038 / 0.107 | 0.039 / 0.117 | 0.038 / 0.119 | 0.037 / 0.114 |
| ss, rms / largest difference of the 36 glitches (LSB) | 0.033 / 0.169 | 0.027 / 0.136 | 0.016 / 0.046 | 0.017 / 0.050 | 0.019 / 0.056 | 0.033 / 0.171 |

From 1.5 ns on, the differences do not shrink as the window moves later, so they are the scatter of the line fits (a few % of a step in frequency, as below), and the ring has settled. At ss the windows at 0.5 and 1 ns still differ by up to 0.17 LSB on some steps. After a move of several codes the ring settles more slowly: the frequency of a window 0.5 ns after a move lies up to 24% of a step from the settled one at tt, and 13% at 1 ns, so the moves keep their 2 ns.

### Runs on the shorter hold

From `signoff sim signoff/pll.toml carry --corner C --at wire=W -j 1` on commit 57a4233. The earlier figures are those of the repaired ring above (commit 1cd9834), which the runs of commit c504025 at tt with wire 1 (229.6 s) and ss with wire 1 (219.5 s) repeated to the printed digit.

| Corner, wire | Band | glitch_lsb, 2.4 ns hold (worst step) | glitch_lsb, 4 ns hold | glitch_plain_lsb, 2.4 ns / 4 ns | return_max_pct | Unit steps over 0.5 LSB | CPU (s), 2.4 ns / 4 ns |
|---|---|---|---|---|---|---|---|
| tt, 1 | 28 | 0.85 (191 to 192) | 0.98 (191 to 192) | 0.14 / 0.29 | 9.6 | 4 of 30 (6 of 30) | 161 / 230 |
| tt, 2 | 28 | 1.16 (63 to 64) | 0.73 | 0.04 / 0.20 | 10.5 | 5 of 30 | 165 / 218 |
| ss, 1 | 31 | 1.12 (960 to 959) | 1.21 (640 to 639) | 0.28 / 0.19 | 6.7 | 8 of 30 (6 of 30) | 152 / 219 |
| ss, 2 | 31 | 1.11 (63 to 64) | 1.00 | 0.24 / 0.20 | 7.2 | 10 of 30 | 154 / 206 |
| ff, 1 | 20 | 0.61 (127 to 128) | 0.55 | 0.06 / 0.08 | 3.5 | 2 of 30 | 172 / 228 |
| ff, 2 | 21 | 0.57 (191 to 192) | 0.54 | 0.07 / 0.07 | 8.9 | 3 of 30 | 167 / 231 |

The CPU at 4 ns is that of the runs of commit 1cd9834, and at tt and ss with wire 1 that of the runs of commit c504025. Each run holds 52,210 time points, 4,326 of them in the speed probe, against 66,610. The bands are the speed probe's choice, which the hold does not touch.

Every run still misses the 0.5 LSB row, so no verdict changed and both rows stay in `signoff/pending`. The figures moved by -0.14 (tt, 1), +0.43 (tt, 2), -0.09 (ss, 1), +0.11 (ss, 2), +0.06 (ff, 1) and +0.03 LSB (ff, 2). The shorter hold moves the instant at which every later step lands in the ring's cycle, and a single step's glitch depends on that phase, by several LSB on the first cut (next section), so the worst of the 30 unit steps moves with it. Their distribution holds: the mean magnitude of the unit steps is 0.24 LSB against 0.28 at tt with wire 1, and 0.38 against 0.33 at ss with wire 1.

## Phase at the step

A step's glitch depends on where in the ring's cycle the code lands, and the schedule sets that phase without aiming it. To see how much, the tt run at wire 1 was repeated by hand with the start 50 ps and 100 ps later, a quarter and a half of a period, so that every step lands at another phase (`.venv/bin/python scripts/carry.py --netlist CELLS --start 5.05`, and `--start 5.1`, where CELLS is the netlist that signoff wrote for the tt run, on commit 6714dfc).

| Start (ns) | glitch_lsb | Worst step | Unit steps over 0.5 LSB | Mean magnitude of the unit steps (LSB) | 512 to 511 (LSB) | glitch_plain_lsb | CPU (s) |
|---|---|---|---|---|---|---|---|
| 5.00 | 6.01 | 192 to 191 | 20 of 30 | 1.60 | -0.85 | 0.11 | 197 |
| 5.05 | 5.73 | 832 to 831 | 21 of 30 | 1.38 | -3.65 | 0.06 | 229 |
| 5.10 | 6.20 | 128 to 127 | 23 of 30 | 1.88 | -0.07 | 0.07 | 231 |

A single step moves by several LSB with the phase, but the worst of the 30 unit steps stays within 4% of 6 LSB, because the unit boundaries are the same circuit event and land at scattered phases, so together they sample the phase. The binary carries and the plain step are sampled at only two phases each, so their figures are less certain.

## Cost

Each run holds 52,210 time points, 4,326 in the speed probe and 47,884 in the steps, and took 152 to 172 s of CPU (runs on the shorter hold above), against the 15 minutes that signoff gives the bench. With the 4 ns hold a run held 66,610 points and took 186 to 237 s. The machine was shared with other runs throughout.

The settled windows were shortened from 2 ns to 1.2 ns to keep that margin. The crossing times scatter by 0.005 to 0.01 ps about each window's line, so six edges give the settled frequency to a few % of a step.

## Not covered

The bench runs each corner at its own temperature (tt 25 °C, ss 125 °C, ff -40 °C) and the crossings of `benches/crossings.toml` were not run. In the loop the controller's flops are clocked by the divided clock, so a code change lands at one phase of the ring that the divider and the clock tree set, which this bench does not model.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first cut's operating point failed at ff and -40 °C with "trouble with node vctl", with the default solver and with KLU, depending on the starting code | The kit inverters on the code ports. The oscillator bench, which drives the ports through 1 kOhm, converged | The supply ramps from zero, so the operating point is that of an unpowered circuit |
| At ss the first cut read the step from 15 to 16 as 0.051% and back as 0.013%, with 3 ns of start and 1.2 ns after each move | The coarse bank's open switch nodes settle through their bleed resistors (about 0.6 ns at ss) after the ring starts, and the ring was still settling after the move from 501 to 15, which switched seven units | 5 ns of start, 2 ns after each move, pairs in order of code, and the return check |
