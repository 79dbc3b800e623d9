# Loop bench

The loop bench (`scripts/loop.py`, bench `loop` of `signoff/pll.toml`) runs the whole PLL on transistors at one corner and wire load: every analog block, the divider and the output buffer, with the integral path of the logic in `d_cosim`. It takes the corner's header and the cells from signoff, fits the model's blocks at that corner, and runs the closed loop at N = 20 for 236 ns with a time step of at most 4 ps at every corner (The ff stop). `signoff run` runs it at tt, ss and ff with wire = 1 and wire = 2, and the lock, spur, power and agreement rows read its figures.

## Sequence

1. The integral path is compiled for `d_cosim` (Icarus) into the run folder.
2. The model's blocks are fitted at the corner with the model bench's own decks (`model.fit`), at the points that the run and the comparison use (Model fit, below): the band bank, the fine bank around the operating point, the ring's Kv/f and curve against vctl in the chosen band, the pump's current around the chosen code, R and C2 as simulated, and the sampler. No figure is typed in, and none is read from another bench.
3. From the fit, the band whose range holds 5 GHz nearest mid-scale and its fine code are chosen, and the pump code that gives a proportional gain G = Icp R Kv/f = 0.26 in that band.
4. A phase probe runs the core for 10 ns at the preset codes with the PFD off and one rising reference edge, after which the reference stays high. It gives the time of a divided edge, the delay of the reference path, and the ring's frequency from 3 to 10 ns, which corrects the fit's fine code for 5 GHz by the fit's mean fine step over the 16 codes around the target. A correction of more than 16 LSB is measured again by a second probe at the corrected code, because the fit's fine step at one code does not hold over a longer step.
5. The closed loop starts from the corrected codes with the fine code 5 LSB below its target, vctl at vcm, and the first reference edge placed 100 ps ahead of the divided edge (div lags). The integral path starts at 0.25 LSB a cycle (`ki_start` = 5) and halves its gain at every sign change. The PFD is enabled 1.5 ns before the first reference edge.
6. The model runs from the same start with the corner's fits, and the bench prints its agreement with the transistor run.

The reference enters from a PWL source with 20.3 ps edges through 200 Ohm into an INVx1 and an INVx2 of the kit. The fine code leaves the logic through `dac_bridge` elements and kit INVx1 inverters, and the sampler's decision enters it through a kit INVx1 and an `adc_bridge`. clk_out drives 30 fF.

Left to the proportional path alone, the 5 LSB offset (about 0.12% of the frequency) would hold the phase error near 18 ps at G = 0.26, so a final error within 15 ps shows that the integral path acted (DR-17).

## Model fit

The run needs the band and fine code for 5 GHz at N = 20, the fine step there and the pump code for G = 0.26 in that band, and the phase probe corrects the fine code afterwards. The comparison runs the model from the same start for 15 cycles, in that band alone. It reads the fine bank's periods around the target, the ring's curve against vctl in that band (scaled by that band's own Kv/f, so by no other band's), the header's delay, R and C2, the pump's current and its change with vctl at the chosen code, vcm and the sampler's offsets. The bench therefore takes the operating fit (`model.fit.fit(..., gain=0.26)`), which runs the model bench's decks at these points alone:

| Part | Model bench | Loop bench |
|---|---|---|
| Bias, loop filter and sampler | bias_start, network_ac and sampler | The same |
| Band bank | dco_scout and dco_bands: every band bit alone, all but the top one and all together at fine 0, fine 1023 in the bottom, middle and top bands, Kv/f in the bottom and top bands, and two check bands | The same without the Kv/f points and the check bands |
| Fine bank and vctl | dco_operating in the band nearest 5 GHz: fine 0 and 1023, the fine weights' codes, both sides of all 15 unit boundaries, two check codes, the vctl steps and curve | The same band without the check codes, with 512, and with the unit boundaries from one unit below a rough estimate of the target to three above |
| Pump | 17 codes from 1 to 63, and vcm ± 80 mV at codes 8, 32 and 63 | Codes 8, 32 and 63 with vcm ± 80 mV, then the codes of the same 17 on both sides of the one whose G comes nearest 0.26 and of its neighbours |

Between two knots the model's share of the fine span depends only on those knots and the fine weights, so inside its window the operating fit gives the whole fit's ring (`tests/test_model_fit.py`). The band comes from the band bank's fit, as before. The chosen pump code and its neighbours are interpolated between the same measured codes as in a sweep of all 17, so the code and its current come out as the whole sweep gives them. The rough estimate is a straight line between fine 0 and 1023 of the band, from the band run. It fell 50 to 73 codes below the fitted target at tt, ss and ff (model bench runs of commit c504025), so the window reaches three units above it, and the fit fails if the target lies within 16 codes of its outer knots.

Runs before and after, with `signoff sim signoff/pll.toml loop --corner C --at wire=W` (tt before: commit c504025, seven runs sharing the eight cores; ss with wire 2 before: commit c504025, beside another run of this change and other workers' runs; after: commit fe3f1a7, two at a time beside other workers' runs):

| Corner, wire | Commit | CPU of the fit | cpu_s | Band, fit's code, target, pump code | locked | settle_ns | Final error | Spread | Spur | Power | model_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | c504025 | 218 s | 1089 s | 27, 661, 665, 24 | 1 | 52 | -3.36 ps | 5.68 ps | -60.36 dBc | 0.7266 mW | 16.06 |
| tt, 1 | fe3f1a7 | 101 s | 806 s | 27, 662, 665, 24 | 1 | 48 | -3.36 ps | 5.38 ps | -60.53 dBc | 0.7266 mW | 11.70 |
| ss, 2 | c504025 | 207 s | 926 s | 31, 532, 541, 27 | 1 | 40 | -5.90 ps | 4.19 ps | -62.80 dBc | 0.5712 mW | 20.94 |
| ss, 2 | fe3f1a7 | 107 s | 718 s | 31, 532, 541, 27 | 1 | 40 | -5.90 ps | 4.19 ps | -62.80 dBc | 0.5712 mW | 20.98 |

The CPU of the fit includes the logic's compilation. The fit's figures moved within the model note's tolerance for the operating band: Kv/f by -0.05 and -0.08%, G by the same, and the fine step at the fit's code by +0.50%.

At ss with wire 2 every figure of the run came out within 0.01%, and model_error_pct moved by 0.04 points. At tt the fit's target moved from 661.46 to 661.57, across the half code, so the fit's code is 662 and the phase probe ran at 657 instead of 656. The probe set the same target (665) and the same start (660), but it placed the reference edges from its own run, which moved the run by femtoseconds: it settled one cycle earlier, and its spread and spur moved by 0.3 ps and 0.2 dB. The model starts 5 LSB below its own target rounded, so it too moved up one code, and model_error_pct fell by 4.4 points. Evaluated outside the bench on the transistor run of commit c504025, the model from fine 656 gives 16.06% with that run's fit and 16.75% with this one, and from 657 10.61% and 11.26%: the fit's change moves the agreement by about 0.7 points, and the start's rounding by about 5. The agreement row at ss with wire 2 stays in `signoff/pending` (20.98% against 20%).

## Figures

| Figure | Meaning |
|---|---|
| locked | 1 when, over the last 40 reference cycles, the phase error stays within 10 ps of its final value, the final value lies within 15 ps of zero, and the sampler gives decisions of both signs |
| settle_ns | Time from the first reference edge to the first cycle after which the phase error stays within 10 ps of its final value |
| spur_dbc | Reference spur of clk_out over the last 40 cycles, from the phase modulation of its edges at 250 MHz |
| power_mw | Mean power from the core's supply over the last 40 cycles. The reference inverters, the boundary inverters and the logic are on a separate supply and are not included |
| initial_error_ps, final_error_ps, error_spread_ps | Phase error (divided edge less reference edge, positive when div lags) at the first cycle, its mean over the last ten, and its spread over the last 40 |
| model_error_pct | RMS difference of the model's and the run's phase errors over the first 15 cycles, over the RMS of the run's response about its final value in the same cycles (DR-16) |
| kvf_per_v, loop_gain, fine_lsb_pct | The fitted ring gain in the chosen band, G at the chosen pump code, and the fine step there |
| band, icp_code, fine_target, fine_preset | The chosen codes, the target as the phase probe corrected it, and the start |
| cpu_s, runs | CPU time of every simulation of the bench (fit, probe and closed run), and their count |

The phase error is measured between the reference and divided clocks at the PFD's inputs. The spur is a noiseless estimate: it holds the deterministic ripple only.

## Step

The run sits at its largest step almost everywhere (about 3.6 Newton iterations a point, with the loading of the BSIM-CMG devices taking most of the time), so the step sets its cost: 11 to 14 ms of CPU a time point for the whole PLL on an 8-core AMD EPYC at 2.45 GHz with every core busy (22 ms on the machine of the first runs). 236 ns at 4 ps is 59,000 points, 660 to 840 s with the fit and the probe (The ff stop, the mend). At 2 ps the same run takes about 1,460 s, over the 900 s that a loop run may take on this machine so that a machine half as fast stays within 30 minutes, and at 1 ps over an hour.

On the present circuits a whole run at 2 ps was compared with the 4 ps run at tt (`signoff sim` of a copy of the configuration with `--step 2e-12`, on the loop bench of commit 3a13486, against run 6):

| Wire | Step | locked | settle_ns | Final error | Spread | Spur | Power | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 2 ps | 1 | 60 | +1.07 ps | 10.51 ps | -63.85 dBc | 0.67158 mW | 1.0 | 2376 s |
| 1 | 4 ps | 1 | 52 | +1.58 ps | 8.07 ps | -63.79 dBc | 0.67156 mW | 6.9 | 1441 s |
| 2 | 2 ps | 1 | 56 | +1.02 ps | 8.22 ps | -62.04 dBc | 0.67867 mW | 1.6 | 2310 s |
| 2 | 4 ps | 1 | 48 | +1.82 ps | 7.28 ps | -64.49 dBc | 0.67859 mW | 7.0 | 1395 s |

The lock verdict, the final error (within 0.8 ps) and the power (within 0.01%) agree. The settling time differs by two cycles, not one, and the spur at wire 2 by 2.4 dB, not 1 dB, so 4 ps does not meet every part of the agreement that the step was to show. Both figures depend on where the bang-bang limit cycle happens to stand: settle_ns is the first cycle after which the error stays within 10 ps, and a swing of a picosecond moves it by a cycle, while the spur is the deterministic ripple of that limit cycle. On the first circuits (commit 0314441) the 1 ps and 2 ps runs at tt already differed by 1.3 dB in spur, and 2.5 ps and 3 ps runs by 3.1 and 3.3 dB, with settling within a cycle at every step:

| Step | locked | settle_ns | Final error | Spur | CPU |
|---|---|---|---|---|---|
| 1 ps | 1 | 112 | -0.3 ps | -64.3 dBc | about 63 min |
| 2 ps | 1 | 108 | -0.53 ps | -63.0 dBc | 3159 s |
| 2.5 ps | 1 | 116 | -0.77 ps | -61.2 dBc | 2520 s |
| 3 ps | 1 | 112 | -1.55 ps | -67.6 dBc | 2252 s |

(clean-clone CI check of commit 4cf72f5 for 1 ps, development runs on its circuits for the others, from 12 LSB below the target over 300 ns). Every step leaves the spur more than 25 dB inside its row and the settling well inside the lock window, and only 4 ps fits the budget, so the bench uses 4 ps and the disagreement stays listed in `signoff/pending` (`loop_step`). A 3 ps run on the present circuits was not made.

The start was chosen so that every corner settles well inside the window: 5 LSB below the target, so that the proportional path alone would leave about 18 ps and the lock test sees the integral path act, a phase error of 100 ps, and the integral path at 0.25 LSB a cycle, because every halving of its gain costs a half swing of about 2 (1/G + 1) cycles whatever the gain. With the 12 LSB offset and 0.5 LSB of the first runs, tt settled in 112 ns of a 300 ns run.

### Cost on the CI machine

On the machine of the clean-clone CI check of commit aa74973 (Intel Xeon at 2.6 GHz, eight cores, one thread each), the bench took 953 to 1178 s of CPU a run, over the 900 s that a loop run may take. In that check's tt run the fit took about 130 s and the phase probe about 44 s of wall time. Its closed deck, run again alone with `rusage all`, took 1001 s for 62,184 accepted and 4,334 rejected time points and 258,156 Newton iterations. Loading the devices took 88% of it, and `perf` on a 10 ns copy put 52% of the samples in BSIM-CMG's evaluation and 13% more in the math library.

A larger step buys little, because the error control already holds most steps near 4 ps at the ring's edges. The first 30 ns of the same deck gave (development runs, four sharing the machine):

| Largest step | CPU | Accepted points | Rejected points | Newton iterations |
|---|---|---|---|---|
| 4 ps | 173.5 s | 7,920 | 566 | 32,966 |
| 5 ps | 163.2 s | 6,649 | 740 | 29,882 |
| 6 ps | 153.1 s | 5,912 | 1,113 | 29,247 |
| 8 ps | stopped at 0.99 ns ("Timestep too small") | | | |

ITL4 at 20 and 50 gave the same points and iterations as the default, so the rejected points come from the error control, not from Newton failures. The cost is set by the number of devices and the Newton iterations at the ring's edges, so the 900 s stays open in `signoff/pending` (`loop_cpu`).


## Transistor runs

The bench's runs on the present circuits and logic are `signoff sim signoff/pll.toml loop --corner tt,ss` on commit 9f7352d (run 6) and `--corner ff` on the same loop bench, that of commit 3a13486 (run 5). Every corner settles within 56 ns, well inside the 76 ns that the lock test's 40-cycle window leaves in the 59 cycles of the run.

| Corner | Wire | locked | settle_ns | Final error | Spread, last 40 cycles | Spur | Power | Band, pump code, G | Target, preset | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 52 | +1.58 ps | 8.07 ps | -63.8 dBc | 0.672 mW | 28, 29, 0.262 | 489, 484 | 6.9 | 1441 s |
| tt | 2 | 1 | 48 | +1.82 ps | 7.28 ps | -64.5 dBc | 0.679 mW | 28, 29, 0.263 | 530, 525 | 7.0 | 1395 s |
| ss | 1 | 1 | 56 | +0.89 ps | 10.99 ps | -73.5 dBc | 0.485 mW | 31, 32, 0.258 | 526, 521 | 1.5 | 1333 s |
| ss | 2 | 1 | 48 | +0.29 ps | 7.31 ps | -65.3 dBc | 0.493 mW | 31, 32, 0.260 | 642, 637 | 8.8 | 1323 s |
| ff | 1 | stopped | | | | | | 20, 29, 0.263 | 527 | | |
| ff | 2 | 1 | 48 | +2.78 ps | 9.09 ps | -63.0 dBc | 1.021 mW | 20, 29, 0.263 | 545, 540 | 6.6 | 1571 s |

These are development runs. The clean-clone CI check of commit 2f4d9b3 (`signoff run`) repeated every figure to the last printed digit, in 1353, 1381, 1313, 1290 and 1591 s of CPU for tt, tt with wire 2, ss, ss with wire 2 and ff with wire 2. The CPU times were taken with seven to nine runs sharing the eight cores, so a run alone takes less. The ff run with wire 1 stops with "Timestep too small" (see the failures below), and its rows stay open in `signoff/pending`.

The power row reads the core's supply at 5 GHz: 0.49 to 1.02 mW against the 13 mW limit. The ring draws most of it (0.47 mW at tt, DCO note).

### Runs on the way

| Run | Change | tt | tt, wire 2 | ss | ss, wire 2 | ff | ff, wire 2 |
|---|---|---|---|---|---|---|---|
| run 2, commit 344ee5a | codes from the fit, no probe correction | locked, 52 ns, 1568 s | locked, 48 ns | locked, 72 ns | not locked: the fit's target was 8 LSB low, the error swung by 31 ps | stopped at 10.59 ns | locked, 48 ns |
| run 4, commit 6bb9fc1 | probe correction, trapezoidal blend xmu = 0.4 | locked, 44 ns, agreement 16.2% | locked, 40 ns, 16.5% | not locked: a swing of 11.1 ps after 92 ns, agreement 38.3% | locked, 32 ns, 31.0% | probe stopped at 5.03 ns | stopped at 86.5 ns |
| runs 5 and 6, commits 3a13486 and 9f7352d | pure trapezoidal, delays off the 4 ps grid | the table above | | | | stopped (run 5, same bench) | locked (run 5) |

The blend xmu = 0.4 damped the ring and ran it 0.86% fast at 4 ps (37 LSB, development run of the DCO at tt against 1 ps), and the model's agreement fell to 16 to 38%. It was removed.

### The ff stop

Every corner now runs at 4 ps. Until commit 703eee5 a 4 ps step stopped the ff closed run with "Timestep too small" at the end of a PFD pulse, so ff ran at 2 ps and took 1460 to 1712 s of CPU. `signoff sim` of a copy of `signoff/pll.toml` whose loop command adds `--step 4e-12`, at ff with wire 1 on commit c504025, stopped at 6.66084 ns, at the first PFD reset of the closed run, after its fit and phase probe had finished. Its closed deck, rerun alone, stopped there again, and with the core supply moved by 1 to 6 µV it stopped in six of six runs at the resets of the first three cycles (6.66, 10.64 and 14.63 ns). At 2 ps the same deck ran through them.

The failing step is the one in which the pump's steering drivers follow the reset. With the pump's up and upb inputs held at rest, three of three runs of that deck stopped, and with dn and dnb held, three of three ran past 15 ns, so the fault lies on the source side. A copy of the kit's BSIM-CMG source with a `$strobe` of its terminal voltages, compiled with OpenVAF and run outside the project, printed the Newton iterates of that step. dn_spill, the output of the source side's NAND2 driver, and the node between its two NMOS devices swing to opposite sides at each iterate (dn_spill from 0.62 V at the last point to -0.37, 0.56, -0.51, 0.91 and then 139 V), and NaN follows a few iterates later. In each of four runs of the diagnostic build (the supply at 0, +1, +3 and +4 µV, all stopping at 6.6608 ns) the first nodes to leave the rails were dn_spill and that stack node.

The cause is the step against the edge. At ff the NAND2's two 6-fin devices pull dn_spill, which carries only the gate of an 8-fin switch and its wire, from vdd to vss in under 3 ps. A 4 ps step that starts partway down that edge asks the trapezoidal rule for a point well below vss, and the upper NMOS turns from forward to reverse saturation at each iterate, so the iterates grow. BSIM-CMG through OSDI has no voltage limiting to stop them, and ngspice starts every shorter step from the last iterate, which by then holds NaN, so every step down to 5e-24 s fails. The fatal step ran more than 30 iterates with ITL4 at its default of 10, so ITL4 does not bound it. The sink side's NAND2 (up_steer) fails the same way. ngspice's "check node" and "trouble with node" name an unrelated node.

A screen deck of the PFD, pump, bias and sampler alone, with ref and div from PWL sources through kit inverters, ran 12 times for 50 cycles at ff, with div from 40 ps ahead of ref to 113 ps behind it and the supply at 0 and +3 µV:

| Step | Runs that stopped |
|---|---|
| 4 ps | 12 of 12, all within five cycles: 8 at a pump NAND2 driver, 4 at the sampler's data node as ref falls with div low |
| 3.5 ps | 8 of 12 |
| 3 ps | 0 of 12 |
| 4 ps, wire 2 | 0 of 12 |

Without the sampler, tt and ss ran the deck at 4 ps in three of three runs of 12 cycles each. In the loop div is still high at every falling edge of ref (it stays high for 12 ring cycles, 2.41 ns), which is why only the pump's drivers stopped it. The closed deck of the stop ran its whole 236 ns at 3 ps in three of three runs, with the supply at 0, +1 and +3 µV.

The bench itself ran at ff on commit 45bfd73, where CORNER_STEP gave ff 3 ps (`signoff sim signoff/pll.toml loop --corner ff --at wire=W`), and once at 2 ps with a copy of the configuration that adds `--step 2e-12`. The 4 ps run with wire 2 is the copy with `--step 4e-12` on commit c504025, whose loop bench differs only in CORNER_STEP. Three runs shared the machine with other work:

| Step | Wire | locked | settle_ns | Final error | Spread | Spur | Power | Target, preset | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 ps | 1 | 1 | 56 | -2.66 ps | 8.97 ps | -63.3 dBc | 1.023 mW | 542, 537 | 11.8 | 1460 s |
| 3 ps | 1 | 1 | 44 | -3.08 ps | 5.99 ps | -63.3 dBc | 1.023 mW | 545, 540 | 21.8 | 1133 s |
| 3 ps | 2 | 1 | 52 | -2.70 ps | 7.02 ps | -62.2 dBc | 1.030 mW | 565, 560 | 8.7 | 1131 s |
| 4 ps | 2 | 1 | 44 | -2.27 ps | 4.98 ps | -58.1 dBc | 1.030 mW | 568, 563 | 18.1 | 981 s |

At 3 ps both loads lock with the final error, spur and power of the 2 ps run, in 22% less CPU. The agreement with wire 1 missed its 20% row, though, and not because of the step. At 3 ps the fit chose fine code 543, two codes above the 2 ps fit, and the phase probe's correction took its fine step from that one code. From 543 to 544 the binary bits carry from 31 to 32, where the fit's step is 0.0170%, against 0.0194% at the codes around it. The correction overshot by one code, the run started 4 LSB below its target in place of 5, and the transistors settled faster than the model, which starts 5 LSB off. Started 4 LSB off, the model gives 15.9% on the same run. The correction now takes the fit's mean step over the 16 codes around the target.

#### The mend

Each of the pump's four steering drivers is now a minimum NAND2 or NOR2, with INVx1-size devices in its series pair as well (commit 703eee5). The pairs of twice INVx1 pulled an 8-fin switch gate through the rail in under 3 ps at ff, faster than the PFD's 27 ps pulse needs. With the smaller pairs the stop's closed deck ran its first 15 ns at 4 ps in nine of nine runs (the supply at 0 to +6 µV, the NAND2 pairs alone at 3 fins in five, all four drivers in four), where it stopped in six of six before. One try with the NAND2 pairs at 4 fins failed its operating point. The pump's lock bench (`signoff sim benches/crossings.toml cp_lock --corner C` on commits c91da23 and 703eee5) gives the same pulses and balance:

| Corner | Net charge per cycle, before and after | up and dn width, before and after | Pump supply |
|---|---|---|---|
| ff | -0.0067 and -0.0039 fC | 26.9 and 27.4 ps | 114.4 and 114.3 uA |
| ss | +0.092 and +0.108 fC | 48.9 and 49.6 ps | 126.8 and 126.8 uA |

The phase probe then stopped at ff with wire 1, at 5.027 ns, where its one reference pulse fell while div was low and the sampler's data node fell through 0.8 V in about 6 ps (the same event as the screen deck's stops at the sampler). The probe reads only the rising edge, so its reference now stays high after it. In the closed run div is still high at every falling reference edge.

The six corner runs at 4 ps (`signoff sim signoff/pll.toml loop --corner C --at wire=W -j 1`, commit 703eee5, and commit a4a1339 with the held probe reference for ff with wire 1, eight runs sharing the eight cores):

| Corner | Wire | locked | settle_ns | Final error | Spur | Power | Target | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 52 | -2.91 ps | -64.6 dBc | 0.726 mW | 665 | 10.3 | 751 s |
| tt | 2 | 1 | 48 | -3.21 ps | -60.9 dBc | 0.733 mW | 719 | 17.8 | 741 s |
| ss | 1 | 1 | 44 | -5.59 ps | -66.7 dBc | 0.564 mW | 401 | 17.7 | 664 s |
| ss | 2 | 1 | 40 | -5.64 ps | -64.2 dBc | 0.571 mW | 541 | 20.6 | 661 s |
| ff | 1 | 1 | 48 | -1.22 ps | -64.1 dBc | 1.023 mW | 546 | 12.6 | 827 s |
| ff | 2 | 1 | 48 | -2.13 ps | -62.2 dBc | 1.030 mW | 568 | 17.8 | 834 s |

The agreement at ss with wire 2 still misses its 20% row, and stays in `signoff/pending`.

The bench at 2 ps on the same commit (`signoff sim` of a copy of the configuration with `--step 2e-12`, ff with wire 1) stopped in its own fit, with "Timestep too small" in the DCO deck at a step of fine bits 3 to 0 (18.47 ns), where the 4 ps fit and the model bench's 2 ps fit ran. The closed deck of the 4 ps run was therefore run again at 2 ps by itself, from the same codes and reference edges, and read with the bench's own analysis and the 4 ps run's fit (development run, 1072 s of CPU for the closed run alone):

| Step | locked | settle_ns | Final error | Spread | Spur | Power | model_error_pct |
|---|---|---|---|---|---|---|---|
| 4 ps (bench) | 1 | 48 | -1.22 ps | 5.99 ps | -64.1 dBc | 1.0225 mW | 12.6 |
| 2 ps (closed deck alone) | 1 | 32 | -3.36 ps | 6.62 ps | -72.2 dBc | 1.0234 mW | 37.3 |

Lock and power agree, and the final error within 2.2 ps. The spur of this noiseless run differs by 8 dB, both far inside the -35 dBc row, as the spur of the limit cycle did between steps at tt (Step). The agreement does not compare: the ring runs about 0.1% faster at 2 ps than at 4 ps, so the start that the 4 ps probe placed 5 LSB below the target lies about 2 to 3 LSB below it at 2 ps (first error 94.5 ps against 99.5 ps), while the model, fitted at 4 ps, still starts 5 LSB off. The earlier bench runs at 2 ps and 3 ps, each with its own fit and probe, are in the table above.

### The steering pump and the stacked bias

The loop was run on the steering pump, the PFD with two stages on every output and the stacked bias with its filtered vcm, at every corner and both wire loads (`signoff sim signoff/pll.toml loop --corner C --at wire=W` on commit 9603ac6, six runs beside the model bench on the eight cores, tt and ss at 4 ps, ff at 2 ps):

| Corner | Wire | Band, fine target | Pump code | locked | settle_ns | Final error | Spread | Spur | Power | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 28, 511 | 27 | 0 | 144 | -2.63 ps | 42.34 ps | -46.8 dBc | 0.739 mW | 15.3 | 813 s |
| tt | 2 | 28, 551 | 27 | 1 | 56 | -3.97 ps | 8.21 ps | -60.9 dBc | 0.742 mW | 10.9 | 804 s |
| ss | 1 | 31, 550 | 32 | 1 | 52 | -5.99 ps | 9.52 ps | -63.6 dBc | 0.557 mW | 15.4 | 726 s |
| ss | 2 | 31, 666 | 31 | 1 | 44 | -6.37 ps | 5.43 ps | -62.7 dBc | 0.562 mW | 23.0 | 702 s |
| ff | 1 | 20, 545 | 26 | 1 | 60 | -3.07 ps | 9.57 ps | -62.5 dBc | 1.078 mW | 7.3 | 1324 s |
| ff | 2 | 20, 562 | 26 | 1 | 56 | -2.35 ps | 8.76 ps | -57.7 dBc | 1.085 mW | 12.7 | 1278 s |

The ff run with wire 1 locks on the steering pump, as it did at a 2 ps step on the switched pump. The pump's every output now drives a gate, so the bare PFD outputs are gone as a cause of that stop.

Before the rest ran, one corner was timed on the stacked netlists (DR-46). The ff run with wire 2 on the steering pump and the stacked bias without its filter (commit e1bfe3b) locked in 1113 s of CPU beside six other runs, against 872 s on the switched pump, so the larger pump and the stacks cost about a quarter more. The first attempt at it stopped in the model fit, because the operating point of the network deck did not converge with the steering pump at ff and ss. That deck now shunts every node with 10 GOhm, as the pump's own decks do.

#### The carry at 511

At tt with wire 1 the probe put the fine target at 511, and the run does not lock. Its fine code reached 511 in cycle 20, and every step between 511 and 512 that followed moved the phase by 12 to 18 ps in one reference cycle, where one LSB moves it by about 0.9 ps. The error swung to -42.6 ps, and the code settled at 510 and 511 only after 144 ns, too late for the lock test's last 40 cycles. This is the case of the design review's DR-32 (a part that dithers between 511 and 512 in band 28 at tt), which the ring's repair takes.

The same carry stopped the ff run with wire 1 on an earlier merge (commit feed2a1, the stacked bias without its filter), whose target was 511 as well. There the error moved by 10 to 21 ps at each crossing, and the run ended with a final error of 20.65 ps and a spur of -35.9 dBc. With the filtered bias, vcm and the fits moved and the ff target is 545. The lock rows at tt with wire 1 are open in `signoff/pending` until the ring holds at its carries. No attempt was made at the cause here, since it lies in the ring's fine bank.

#### Agreement on the steering pump

The model's agreement worsened on the new pump at every corner (1.5 to 8.8% at tt, ss and ff with wire 2 in the figures above, 7.3 to 23.0% now), and ss with wire 2 misses the 20% row with no large carry in its first cycles (codes 661 to 665). The transistors converge faster than the model from the first cycle on:

| Corner, wire | Error taken off in the first cycle, run and model | Error at cycle 10, run and model |
|---|---|---|
| tt, 2 | 19.2%, 18.1% | 12.1 ps, 17.6 ps |
| ss, 1 | 19.0%, 16.9% | 8.1 ps, 16.1 ps |
| ss, 2 | 19.4%, 16.7% | 3.8 ps, 15.8 ps |
| ff, 1 | 19.7%, 18.7% | 14.7 ps, 18.5 ps |

These are the model's runs from the loop bench's own start, evaluated again outside the bench on the parameters that each run fitted. The pump's lock bench at tt gives the charge that its current and the phase error predict (-1.83 fC for div 100 ps late at 18.45 uA, pump note), so the pump's own transfer does not explain the difference, and its cause was not found. It stays in `signoff/pending` under agreement_2x.

### A carry at ss with wire 2

The clean-clone CI check of commit f289821 (`signoff run`) missed `agreement_2x` at ss with wire 2, at 22.65% against the 20% row, and every other row of that run held. `signoff sim signoff/pll.toml loop --corner ss --at wire=2` on commit c832528 repeated the figure (model_error_pct 22.6478, locked in 48 ns, final error -5.08 ps, spur -71.7 dBc, 532 s of CPU). The probe moved the fine target from 635 to 642, so the run started at 637 and its integral path crossed the carry from 639 to 640 in cycle 11. The phase error then moved by 15 ps in one reference cycle (+8.30 to -6.73 ps), where the cycles before and after it moved by 1 to 2 ps. At this corner's fine step (0.0213%, 0.85 ps a cycle for one LSB) that is about 18 LSB, the size of the fine bank's carry glitch in the design review (DR-32), which the ring's repair takes.

With those 15 ps added back to the cycles after the carry, the same comparison gives 14.1%, so the carry alone takes the run over the row. The rest of the miss is the model converging more slowly than the transistors from the first cycles on (16.5 ps against 8.3 ps of error at cycle 11). The earlier runs at this corner started at other codes, crossed no carry of that size, and gave 8.8%. The row stays open in `signoff/pending` until the ring's fine bank holds at its carries.

### The ring with a unit bank

The ring was repaired for the kit and for its carries (DCO note): every stage device is a stack of two 20 nm gates, the fine bank's upper four bits are 15 equal units of 64 LSB, each driven by a flop of the controller's own, and every fine port has a driver of the same delay. The loop was run on it at every corner and both wire loads (`signoff sim signoff/pll.toml loop --corner tt,ss,ff -j 6` on commit 1cd9834, six runs beside the carry and model benches on the eight cores, tt and ss at 4 ps, ff at 2 ps):

| Corner | Wire | Band, fine target | Pump code | locked | settle_ns | Final error | Spread | Spur | Power | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 27, 665 | 24 | 1 | 52 | -3.90 ps | 5.58 ps | -61.9 dBc | 0.727 mW | 15.5 | 930 s |
| tt | 2 | 27, 719 | 24 | 1 | 52 | -3.66 ps | 6.78 ps | -63.2 dBc | 0.733 mW | 14.0 | 924 s |
| ss | 1 | 31, 400 | 27 | 1 | 44 | -5.37 ps | 6.12 ps | -66.4 dBc | 0.565 mW | 14.3 | 849 s |
| ss | 2 | 31, 540 | 27 | 1 | 44 | -5.54 ps | 5.88 ps | -61.7 dBc | 0.571 mW | 16.7 | 833 s |
| ff | 1 | 20, 542 | 25 | 1 | 56 | -2.65 ps | 8.97 ps | -63.3 dBc | 1.023 mW | 10.7 | 1547 s |
| ff | 2 | 20, 563 | 25 | 1 | 56 | -3.24 ps | 7.33 ps | -59.6 dBc | 1.031 mW | 13.4 | 1527 s |

Every run locks, and in these runs the agreement holds the 20% row at every corner, ss with wire 2 included (16.7%, against 23.0% on the binary bank). These runs predate the model fit's knots at every unit boundary. The clean-clone CI check of commit 782888b, with those knots, locked at every corner with the same codes but one (ss with wire 2 started at 541 against 540) and gave model_error_pct 16.1, 17.1, 14.8, 20.9, 11.8 and 14.5 at tt, tt with wire 2, ss, ss with wire 2, ff and ff with wire 2, so agreement_2x misses again at ss with wire 2 and stays in `signoff/pending`. Its ff runs took 1712 and 1669 s of CPU, 95% of the 1800 s that a loop run may take. The ring's lvt stacks moved every fine target off the carry at 511, so these runs alone do not show the carry. The ff runs took 1527 to 1547 s of CPU against the 1800 s that a loop run may take, with nine runs sharing the eight cores (DR-46), against 1278 to 1324 s on the old ring.

The interim step of this repair, the unit bank with the old ring and an INVx1 in front of each unit, was run at tt first to test the new code path. Its first attempt stopped in the model's DCO fit, because the fit walked from fine 895 straight to 512, and the period was still drifting by 3 LSB there, which put 512 below 511. The fit now walks the codes upwards, with 512 after 511. Its second attempt ran for over 30 minutes of CPU in the 10 ns phase probe: the co-simulation vector had grown to 37 output pins, and with more than 32 pins the Icarus shim slowed a 30 ns deck from 16 s to over 5 minutes. The vector now carries the 15 units, the six binary bits, fine_int and ki_lock, 32 pins.

#### A fine target on a unit boundary

To place the fine target on a major carry, the tt run was repeated with the wire load at 1.72, which moves the target up the code (`signoff sim signoff/pll.toml loop --corner tt --at wire=1.72` on commit 290f0e8, outside CI). The probe put the target at 704, on the boundary between 703 (ten units and all six binary bits) and 704 (eleven units).
The run locks (settle_ns 52, final error -3.12 ps, spread 7.36 ps over the last 40 cycles, spur -64.8 dBc, model_error_pct 11.9, 1022 s of CPU). Its fine code reached 704 in cycle 19 and crossed the boundary between 703 and 704 eleven times in the 58 cycles, six of them in the last 40. The phase error moved by -0.91 to +0.95 ps in the cycle after a crossing and by at most 1.16 ps from one cycle to the next over the last 40, against 12 to 18 ps at each crossing of 511 and 512 on the binary bank. The spur at this carry is 2.9 dB lower than at the tt run's own target of 665, 29.8 dB inside the -35 dBc row.

## Crossings

The block runs at the crossings of the specification's ranges (block notes) showed two crossings as the worst for the loop. With fast passives at ss (0.665 V, 125 °C, rfactor = cfactor = 0.85) the pump's scaling error and mismatch are largest (1.89% and 1.45%), the PFD's reset pulse longest (54 ps with wire 2) and Kv/f at the 5 GHz code lowest (0.50 per V with wire 2, in the top band). Fast transistors at 125 °C and 0.665 V come next in the pump's errors (1.85% and 0.90%), with the most leakage on the sampler's dynamic nodes. `make loop-crossings` ran the whole loop bench at both, at wire 1 and wire 2 (`signoff sim benches/crossings.toml loop --corner C --at wire=W`, development runs on the circuits and loop bench of commit c13caca, whose circuits are those of commit 01f213f).

| Crossing | Wire | locked | settle_ns | Final error | Spread, last 40 cycles | Spur | Power | Band, pump code, G | Target, preset | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, fast passives | 1 | 1 | 68 | +0.63 ps | 12.79 ps | -62.4 dBc | 0.545 mW | 30, 35, 0.263 | 705, 700 | 2.8 | 1561 s |
| ss, fast passives | 2 | 0 | 92 | -1.23 ps | 16.06 ps | -56.3 dBc | 0.547 mW | 31, 36, 0.260 | 292, 287 | 74.0 | 1406 s |
| ss, fast passives, second probe (loop bench of commit 66e8eb6) | 2 | 1 | 56 | +0.92 ps | 10.45 ps | -69.6 dBc | 0.547 mW | 31, 36, 0.260 | 294, 289 | 94.2 | 1189 s |
| ff, 125 °C, 0.665 V | 1 | 1 | 60 | +0.49 ps | 8.81 ps | -63.2 dBc | 0.711 mW | 26, 27, 0.260 | 578, 573 | 1.5 | 1742 s |
| ff, 125 °C, 0.665 V | 2 | 1 | 48 | +2.01 ps | 7.73 ps | -63.5 dBc | 0.716 mW | 26, 27, 0.261 | 613, 608 | 4.1 | 1515 s |

Three of the four first runs locked, with the spur 27 dB or more inside its row and power well under it. The run with fast passives at ss and wire 2 did not lock in the run's window. The phase probe corrected the fit's code from 263 to 292, a step of 29 LSB in the top band, by the fit's fine step at one code. The fine code settled at 295 to 296, so the loop started about 9 LSB below its target instead of 5. With every decision reading div-lags for 37 cycles, the integral path climbed at its start gain of 0.25 LSB a cycle without a halving, and the phase error came within 10 ps of its final value only at 92 ns, 16 ns after the lock test's 40-cycle window opens. By the end it held within -3.9 to +0.4 ps with decisions of both signs.

That failure lay in the bench's start, so the bench now probes again after a correction of more than 16 LSB (step 4 above). The largest correction at a sign-off corner is 7 LSB (ss with wire 2), so their runs do not change: the tt run with the change repeated every figure of run 6 to the last digit (development run, 1264 s). At this crossing the second probe read fine 287 at 4.99337 GHz and set the target to 294, and the loop locked in 56 ns (second run of the table).

The model's agreement misses the 20% row at this crossing in both runs (74% and 94%), and not because of the start. The model starts 5 LSB below the target that its own fit gives, fine 268 in band 31, but its fitted fine bank there has a step of -0.57% at the 255 to 256 carry, where the oscillator bench measured a rise of 0.010% (DCO note, crossings), and its curve gives 4.983 GHz at 268. So the model's ring starts 0.43% slow and holds 60 ps of error after 20 cycles while the transistors settle. The model's fit of the fine weights in the top band at this crossing is the fault, and it stands in `signoff/pending` (model_fit_top_band) with the case.



## Agreement with the model

The bench runs the model from the run's own start (the corner's fits, the same codes, G, fine offset, start gain and first phase error) and prints `model_error_pct`, the RMS difference over the first 15 cycles divided by the RMS of the transistor response about its final value over the same cycles (DR-16). It came to 1.5 to 8.8% at every corner that ran, against the 20% row.

The proportional gain at the code in use comes from the block fits alone: Kv/f from the DCO runs at the chosen band, R and C2 from the network's AC run, and the pump current at the chosen code from the pump's DC sweep (DR-25). The fitted G is 0.258 to 0.263 at pump codes 29 (tt, ff) and 32 (ss), and the model with that G follows the transistor response within 9% of its RMS, so the gain at the code in use is explained by the blocks. The first loop runs fitted G = 0.20 at codes 22 and 25 because their forced-point measurement read the ring over 60 mV of vctl, where the first ring bent, and the first DAC's current per code fell with the code (DR-22). Neither holds for the 32-band ring and the cascoded DAC.



## Sign run

`make sign` runs bench `sign` at tt (`scripts/check_sign.py`). It presets the codes at the target with no phase error, moves every reference edge 20 ps earlier from cycle 3 (div lags) and 40 ps later from cycle 13 (div leads by 20 ps), and checks the sign of the correction at vctl and at the fine code. vctl is judged over the cycle after each step against the two before it, and the fine code by a straight-line fit over the eight cycles that follow the logic's two-cycle latency, because the modulator toggles the code by one LSB and can hide a slow drift. The sign run left `make test`, because the lock row now shows the sign at every corner: a loop whose correction has the wrong sign cannot settle within 15 ps of zero from a 100 ps start.

The sign run at 4 ps on the present circuits (`make sign` at commit 0997fd2, development run) passed: after the lagging step vctl fell by 1.43 mV and the fine code rose by 0.42 LSB over the eight fitted cycles, and after the leading step vctl rose by 2.85 mV and the code fell by 0.33 LSB. It took 892 s of CPU. On the first circuits at 1 ps (clean-clone CI check of commit 4cf72f5) it gave -1.23 and +2.49 mV, +2.25 and -1.25 LSB, in 2034 s.

## Design failures

- At ff a 4 ps step stopped the closed run at the end of a PFD pulse, where a pump steering driver fell in under 3 ps (The ff stop). Minimum NAND2 and NOR2 drivers took it away. These did not:
  - Wire loads doubled on the PFD's outputs, the prescaler, the pump or the sampler, INVx1 loads on the switched pump's unused PFD outputs (commit a1fdb9d), and a second wire load on the sampler's data node (commit 1feeeb2), each on earlier circuits, moved the stop.
  - ITL4 at 3, 6, 10 and 50 changed nothing, because the fatal step runs past that limit anyway.
  - The trapezoidal blend xmu = 0.4 ran the ring 0.86% fast at a 4 ps step and took the model's agreement to 16 to 38% (run 4), and the ss run missed the lock test by a swing of 11.1 ps. It was removed.
  - Every delay and PWL corner of the deck was given four decimals of a picosecond (run 5), because 15.3 - 3.3 ps is exactly three 4 ps steps. The ff probe still stopped at the same place. The change was kept, because it keeps every sum of delays off the step grid at no cost.
  - Extra corners every 6.1 ps on the reference source, in windows around its edges and the divided clock's fall, restart ngspice's step at each corner. The closed deck ran 15 ns in three of three runs, but with 5,260 time points against 3,750 at 4 ps and 7,597 at 2 ps, no cheaper than 3 ps.
  - A charge tolerance (chgtol) of 1e-15 or 1e-16 C in place of 1e-14 lets the error control shorten the step at fast edges. The closed deck ran, but 15 ns took 93 and 172 s of CPU against 89 s at 2 ps, because the ring's steps shrink too.
  - A second wire load of 0.15 fF·wire on the pump's four steering driver outputs and their stack nodes ran two whole closed runs at 4 ps (762 s of CPU each). It was not kept, because it improves nothing in the pump. With the load on the four outputs alone, the sink node's dip at a pulse and the source node's peak in the screen deck at 2 ps were -76 and +63 mV, against -69 and +64 mV without it. Twelve fins on the force devices of the NAND2 drivers (6 of 12 screen runs stopped) and the pulse device moved next to vss (12 of 12) did not help.
- At 4 ps the ring runs about 0.1% slow against 1 ps (4.4 LSB at tt), and the fit's target code, made from block runs at the same step, still missed the whole core's by up to 8 LSB (ss with wire 2, run 2, not locked). The phase probe now measures the core at the preset codes from 3 to 10 ns and corrects the target before the closed run.
- An early check of the whole core within its first 3 ns read the ring 0.26% slow at ss, 12 LSB, while the ring was still settling after its start, and the ss runs started that far off (development runs with that check). The probe reads the frequency from 3 ns on.
- The bench took 953 to 1178 s of CPU a run in the clean-clone CI check of commit aa74973, over the 900 s that a loop run may take, on a slower machine than that of the runs above. A step of 5 or 6 ps cut the first 30 ns by 6 and 12%, an 8 ps step stopped, and ITL4 changed nothing (Cost on the CI machine). Not mended.
- With a 4 ps step the run stopped at ff where the sampler's balance dummy, whose output had no load, switched within a step (sampler note). The dummy's output now carries 1 fF.

### Earlier failures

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
- At ss (0.665 V, 125 C) the sampler's output rises after a reference edge on which div leads, but falls again 1.24 ns later, while ref is still high, so the retiming flop reads div-lags at the next edge (closed run of the ss row above, edges at 270.8 and 274.8 ns). The cause is the evaluate node, which is held low by its charge alone while ref is high, beside the two slvt PMOS devices of its pull-up that leak at 125 C. Once it has risen part of the way, the slvt pull-down of the hold stage, chosen for its low threshold, discharges the hold node. A run of `benches/bbpd_offset.sp` with the ss header and three added measures of internal nodes shows it: 1.5 ns after a reference edge on which div leads by 100 ps, the evaluate node stands at 0.265 V (0.023 V at tt) and the hold node at 0.065 V, and every decision read 0.5 ns before the next edge is div-lags, whatever the skew. The data device of the evaluate pull-up is now rvt and a keeper holds the hold node (DR-19, sampler note), and ss locks at both wire loads (run 6).

