# CI time

`.ci/run` installs the Python environment, runs the unit tests, the logic testbenches with lint and synthesis, the reset test and the output-gate test, and then `signoff run signoff/pll.toml` on the machine's 8 cores. signoff starts the runs in the order of the locked rows, so the flow and the six loop runs start first. The other benches fill the remaining cores, and the planted faults follow every other check, each on a quarter of the cores, rerunning its own row.

## Cost of each bench

The CPU time of each run, as each bench printed it in the clean-clone CI check of commit ed55c52, with the other runs sharing the machine.

| Bench | Runs in CI | CPU a run | Wall time |
|---|---|---|---|
| flow | 1, and once more for its planted fault | 1111 s (fault 1147 s) | 571 s (fault 463 s); 475 to 488 s alone |
| loop | 6 (3 corners, 2 wire loads) | 599 to 729 s; the ff run with wire 1 stops in its phase probe, after its fit | |
| model | 6 | 183 to 229 s | |
| pfd | 6 | 161 to 193 s | |
| osc | 12 (3 corners, 2 temperatures, 2 wire loads) | 78 to 93 s | |
| carry | 6 (3 corners, 2 wire loads) | 206 to 231 s on the repaired ring (development runs of commit 1cd9834, beside the loop runs) | |
| sampler | 6 (3 corners, 2 temperatures) | 7.9 to 9.4 s | |
| pump | 6 | 18 to 22 s | |
| logic | 1 | 29 s | |
| reset | 1 | 0.12 s | |
| Unit tests, logic testbenches, gate test | 1 each | 22 s (371 tests), about 10 s and 20 s | |
| sign (`make sign`, not in CI) | 1 | 892 s | development run at commit 0997fd2 (loop bench note) |
| cold-start sweep (`make cold-sweep`, not in CI) | 1 a fit, 6 fits | 613 to 893 s a fit | runs at commits fa0cd3a and cea15be (model note) |

The same benches took 1.5 to 2 times as much CPU in the checks of earlier sessions (the loop 1304 to 1550 s at commit d36e284, 599 to 729 s here), on the same circuits, so the machine of this check was faster. The flow counts as one of signoff's workers, and its route stage runs four threads for about five minutes beside the loop runs.

## Whole CI

The whole `.ci/run` is timed on a clean clone of the repository with an empty HOME. Each run is listed with its commit.

| Commit | Whole `.ci/run` | signoff: spec, as it prints | signoff: faults, as it prints | Result |
|---|---|---|---|---|
| 2f4d9b3 | 3124 s (52 min) | 1993 s | 653 s | failed: the planted C2 fault stopped the model bench with an error instead of failing its row (model note), every other check as expected |
| aea53f1 | 3516 s (58.6 min), with a two-core model run of the C2 fault sharing the machine for its first 17 minutes | 2480 s | 938 s | green: SIGNOFF OPEN, every failure on the pending list, three faults caught |
| 1d65e36 | 3093 s (51.6 min), nothing else running | 2163 s | 840 s | green: SIGNOFF OPEN, every failure on the pending list, three faults caught |
| 2b06179 | 2397 s (40.0 min), nothing else running | 1660 s | 639 s | green: SIGNOFF OPEN, every failure on the pending list, three faults caught; the loop runs took 1076 to 1306 s of CPU and gave the figures of run 6 to the last printed digit |
| 851d19d | 2356 s (39.3 min), nothing else running | 1638 s | 653 s | green: SIGNOFF OPEN, every failure on the pending list, three faults caught, spec/values.csv identical to that of 2b06179; CPU a run: loop 1090 to 1309 s, model 331 to 440 s, pfd 299 to 351 s, osc 120 to 181 s, sampler 11 to 14 s, pump 33 to 43 s, logic 47 s |
| 6b3d9ac | 3035 s (50.6 min), with `make flow` (two cores) sharing the machine throughout | 2129 s | 825 s | green: SIGNOFF OPEN, every failure on the pending list (the flow rows among them, their bench outside CI), three faults caught; spec/values.csv equals that of 851d19d except the model's cold start and bandwidth rows, which the cold-start change of commit 775440a moved; CPU a run: loop 1258 to 1498 s, model 355 to 457 s, pfd 337 to 449 s, osc 136 to 186 s, sampler 12 to 25 s, pump 26 to 62 s, logic 62 s, reset under 1 s |
| d36e284 | 3153 s (52.6 min), with the planted fault of `make flow` (one core) sharing the machine throughout | 2258 s | 810 s | green: SIGNOFF OPEN, every failure on the pending list, three faults caught; spec/values.csv identical to that of 6b3d9ac; CPU a run: loop 1304 to 1550 s, model 424 to 526 s, pfd 352 to 427 s, osc 143 to 204 s, sampler 16 to 23 s, pump 46 to 61 s, logic 70 s, reset under 1 s |
| 8fc5e5e | 2344 s (39.1 min), with a review's Icarus runs on two cores sharing the machine for most of its run | 1565 s | 727 s | green: SIGNOFF OPEN, every failure on the pending list (the ff loop with wire 1), four faults caught (the flow's by spec:setup_slack at -0.341 ns), the ns fault not planted (release only); the flow rows met (0 violations, +0.0800 ns, +0.0221 ns); every other value of spec/values.csv equal to the datasheet's figures of commit d36e284 |
| 0f74362 | 1972 s (32.9 min), nothing else running | 1236 s | 680 s | green: SIGNOFF OPEN, every failure on the pending list (the ff loop with wire 1), four faults caught (the flow's by spec:setup_slack at -0.3426 ns), the ns fault not planted (release only); the flow rows met (0 violations, +0.0851 ns, +0.0247 ns); every other value of spec/values.csv equal to that of 8fc5e5e |
| 20474fe | 1808 s (30.1 min), nothing else running | 1134 s | 616 s | green: SIGNOFF OPEN as for 0f74362, four faults caught, spec/values.csv identical to that of 0f74362; the flow took 582 s of wall time; the commits after 0f74362 change only docs |
| ed55c52 | 1808 s (30.1 min), nothing else running | 1045 s | 706 s | green: SIGNOFF OPEN as for 0f74362, four faults caught (the flow's at -0.3431 ns); the flow rows met (0 violations, +0.0818 ns, +0.0247 ns) on a band search that Yosys proves equivalent but maps to 41 fewer cells; every other value of spec/values.csv equal to that of 0f74362 |
| fd27b28 | 2621 s (43.7 min), with a model bench at ff (one core) sharing the machine for its first 10 minutes | 1718 s | 851 s | green: SIGNOFF OPEN, every failure on the pending list (lock_tt and lock at tt with wire 1, agreement_2x at ss with wire 2), four faults caught; first check on the steering pump and stacked bias; CPU a run: loop 814 to 937 s at tt and ss (4 ps) and 1435 to 1451 s at ff (2 ps), model 278 to 299 s, pfd 215 to 265 s, osc 73 to 112 s, pump 109 to 143 s; the flow took 665 s of wall time and 1242 s of CPU |
| 782888b | stopped in its fault phase after about 40 min, nothing else running | 2206 s | not finished | failed: agreement_2x at ss with wire 2 (20.94%), which this change had taken off the pending list on the strength of loop runs that predate the fine fit's knots at every unit boundary; every other failure on the pending list (relock, relock_2x, carry_glitch, carry_glitch_2x); first check on the repaired ring; every loop run locked; CPU a run: loop 869 to 990 s at tt and ss and 1669 to 1712 s at ff |
| 0159ade | 3382 s (56.4 min), nothing else running | 2065 s | 1268 s | green: SIGNOFF OPEN, every failure on the pending list (agreement_2x at ss with wire 2, relock, relock_2x, carry_glitch, carry_glitch_2x), four faults caught; every loop run locked; CPU a run: loop 862 to 1566 s, model 429 to 479 s, carry 205 to 237 s, osc 128 to 159 s, pfd 192 to 214 s, pump 115 to 145 s |
| aa74973 | 2681 s (44.7 min), nothing else running | 1708 s | 919 s | green: SIGNOFF OPEN, every failure on the pending list (agreement_2x 20.63% at ss with wire 2, relock 1.064 us at ss, relock_2x 1.04 us at tt with wire 2, carry_glitch 1.12 LSB at ss, carry_glitch_2x 1.16 LSB at tt with wire 2), four faults caught; first check with every loop run at 4 ps, every one locked; CPU a run: loop 953 to 1178 s, over the 900 s that a run may take, model 319 to 375 s, carry 149 to 165 s, osc 83 to 111 s, pfd 101 to 154 s, pump 30 to 36 s, sampler 8 s, logic 26 s; the flow took 628 s of wall time and 1264 s of CPU; 62 runs and 14,786 s of CPU summed; the commits after 703eee5 change only the loop bench's phase probe, the pending list and docs |
| 3edafd2 | 2702 s (45.0 min, 2 s over the 45 minutes), fresh clone beside a copy of the shared documents, empty HOME, nothing else running | 1703 s | 940 s | green: SIGNOFF OPEN as for aa74973, four faults caught, spec/values.csv identical to that of aa74973; CPU a run: loop 924 to 1136 s (tt 1008 and 1007 s, ss 924 and 932 s, ff 1136 and 1098 s), over the 900 s that a run may take, model 312 to 378 s, carry 163 to 196 s, osc 76 to 120 s, pfd 98 to 118 s, pump 34 to 39 s, sampler 8 s, logic 26 s; the flow took 668 s of wall time and 1371 s of CPU, its planted fault 1025 s of CPU; 62 runs and 14,727 s of CPU summed. The four faults start together. The flow's fault ends after 6.8 minutes, and the C2 fault, which runs the model bench at tt and ss together and at ff once tt has ended (read from its run folder's file times), ends after 15.6 minutes and sets the phase's length |

In the spec phase the flow and the six loop runs start first. In the check of commit ed55c52 the flow's route stage took four threads for about five minutes while the loop runs and one other bench held the remaining cores, and the flow ended 10 minutes in. The loop runs took 10 to 12 minutes of CPU each, the ff run with wire 1 stopped in its phase probe after its fit, and the oscillator, mismatch and model runs filled the freed cores until the spec phase ended at 17 minutes. In the fault phase the flow's fault took 8 minutes of wall time beside the C2 fault's model runs, and the sampler and band-search faults ended within them.

## Runs outside CI

Every bench of the specification runs in CI. The planted reference period in ns runs only with `signoff run signoff/pll.toml --release`, because its flow grows the design (flow note).

The crossing and wire-load targets run each block's shortest bench through `signoff sim benches/crossings.toml`, and the crossing driver prints each run's CPU time. In the runs on the circuits of commit 01f213f (block notes) a run took 153 to 178 s (osc), 23 to 25 s (sampler), 34 to 58 s (pump), 106 to 142 s (pfd_skew.sp), 58 to 81 s (bbpd_offset.sp), 142 to 163 s (cp_lock.sp) and 1222 to 1427 s (divider_ratio.sp). The bias, pump DC, buffer and prescaler decks ran before the driver counted CPU, so their cost at the crossings was not recorded. `make crossings` holds 88 runs, an estimated 6 hours of CPU from these counts and the earlier costs in the block notes, of which the ratio deck takes about 3, and `make loop-crossings` four loop runs of 1189 to 1742 s each.
