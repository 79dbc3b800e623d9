# CI time

`.ci/run` installs the Python environment, runs the unit tests, the logic testbenches with lint and synthesis, the reset test and the output-gate test, and then `signoff run signoff/pll.toml` on the machine's 8 cores. signoff starts the runs in the order of the locked rows, so the six loop runs start first. The other benches fill the remaining cores, and the planted faults follow every other check, each on a quarter of the cores, rerunning its own row.

## Cost of each bench

| Bench | Runs in CI | CPU a run | Run that measured it |
|---|---|---|---|
| loop | 6 (3 corners, 2 wire loads) | 22 to 27 min; the ff run with wire 1 stops in its phase probe, after its fit | development runs 5 and 6 (loop bench note) |
| model | 6 | 530 to 600 s, of which the fit takes 320 to 400 s, the closed runs with the controller about 50 s and the jitter estimate the rest | `signoff sim` at commit 6bb9fc1 (model note) |
| pfd | 6 | 413 to 456 s | commit e314a42 (PFD and sampler note) |
| osc | 12 (3 corners, 2 temperatures, 2 wire loads) | 144 to 208 s | commit 38f9b3a (DCO note) |
| sampler | 6 (3 corners, 2 temperatures) | 18 to 23 s | commit e314a42 (PFD and sampler note) |
| pump | 6 | 40 to 56 s | commit cb1125a (pump note) |
| logic | 1 | 43 to 87 s | commits 3d17590 to 236dd05 (logic note) |
| reset | 1 | under 1 s | commit 236dd05 (logic note) |
| Unit tests, logic testbenches, gate test | 1 each | about 40 s, 30 s and 20 s | this machine |
| sign (`make sign`, not in CI) | 1 | 892 s | development run at commit 0997fd2 (loop bench note) |
| flow (`make flow`, not in CI) | 1, and once more for its planted fault | 2269 s on one core, 2860 s with the fault's period; 2605 s after the cold-start change | development sign-off run on the RTL of commit 32a373d, and `make flow` on commit 6b3d9ac (flow note) |
| cold-start sweep (`make cold-sweep`, not in CI) | 1 a fit, 6 fits | 613 to 893 s a fit | runs at commits fa0cd3a and cea15be (model note) |

The CPU times were taken with other runs sharing the machine, so they are upper bounds.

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

In the spec phase the six loop runs start first and take 22 to 27 minutes each, while the oscillator, mismatch and model runs take the other two cores. The ff run with wire 1 stops in its phase probe after its fit, and its core goes to the other benches. The last model runs end about 33 minutes in. Of the faults, the C2 fault reruns the model bench at tt, ss and ff on two cores, two runs and then one, 11 to 16 minutes, and the sampler and band-search faults end within it.

## Runs outside CI

The controller's OpenROAD flow is the one bench of the specification that runs outside CI. It takes 38 minutes of CPU on one core, over the 30 minutes that a run may take, and signoff would start it after the loop runs and plant its fault after every other check, which would take CI to about 100 minutes. `make flow` runs it with its fault through `benches/flow.toml` (flow note).

The crossing and wire-load targets run each block's shortest bench through `signoff sim benches/crossings.toml`, and the crossing driver prints each run's CPU time. In the runs on the circuits of commit 01f213f (block notes) a run took 153 to 178 s (osc), 23 to 25 s (sampler), 34 to 58 s (pump), 106 to 142 s (pfd_skew.sp), 58 to 81 s (bbpd_offset.sp), 142 to 163 s (cp_lock.sp) and 1222 to 1427 s (divider_ratio.sp). The bias, pump DC, buffer and prescaler decks ran before the driver counted CPU, so their cost at the crossings was not recorded. `make crossings` holds 88 runs, an estimated 6 hours of CPU from these counts and the earlier costs in the block notes, of which the ratio deck takes about 3, and `make loop-crossings` four loop runs of 1189 to 1742 s each.
