# Bring-up

`scripts/bringup.py` programs the PLL's register block as bring-up software does and prints each step as it completes. The controller (`rtl/pll_ctrl.sv`) runs in Icarus under cocotb, closed around the loop model's plant at the corner of a fit, so you can try a register sequence before silicon. It uses the same bench as the logic and model benches (`tb/cocotb/harness.py`), and every figure it prints comes from the model.

## Starting the PLL

You bring the PLL up with a reset, three writes and two waits:

1. Release reset.
2. Write CALCFG with the band step in fine LSBs (bits 25:16), log2 W_t = 8 (bits 7:4) and log2 W_b = 6 (bits 3:0). The band step must come from the DCO's measured bands, because its reset value of 256 is a placeholder. The script takes it from the fit unless you give one.
3. Write DIVN with N (12 to 20). The register block answers any other value with PSLVERR and does not take it.
4. Write CTRL with enable (bit 0) and, normally, auto_recal (bit 1).
5. Poll STATUS until cal_done (bit 2) is set, which ends the band search and trim, and then until lock (bit 0) is set. oe rises in the cycle after lock, so the fabric's clock starts only then.
6. Read STATUS, BAND, FINE and ICP for the state and the codes in use, and COUNT, TRIMUP and TRIMDN for the last counts of the calibration.

To change the ratio later, write DIVN again and wait for lock. A change of one normally keeps oe high and relocks without a calibration. A change between 12 and 13 can miss lock, and then the relock watchdog sets lol 500 cycles after the write and runs a band search with oe low. A larger change runs the band search again with the pump code held, with oe low until lock.

## Running the script

```
.venv/bin/python scripts/bringup.py 16
.venv/bin/python scripts/bringup.py 16 17
.venv/bin/python scripts/bringup.py --steps "reset,calcfg,divn=12,enable,wait-lock,read,divn=20,wait-cal,wait-lock,read"
```

The plain form takes the N to start at and each further N to write in turn. `bringup.py 16 17` runs the step list `reset,calcfg,divn=16,enable,wait-cal,wait-lock,read,divn=17,wait-lock,read`, which is the sequence above followed by a change to 17. With `--steps` you give the list yourself, as comma-separated steps.

| Step | Action |
|---|---|
| `reset` | Hold rst_n low for about five reference cycles and release it. The plant starts afresh, and a list may reset more than once |
| `calcfg` | Write CALCFG with the band step from the fit (or from `--band-step`), log2 W_t = 8 and log2 W_b = 6 |
| `calcfg=LSB` | The same with a band step of LSB (0 to 1023) |
| `divn=N` | Write DIVN with N (12 to 20) |
| `enable` | Write CTRL with enable and auto_recal (enable alone with `--no-auto-recal`) |
| `disable` | Write 0 to CTRL |
| `clear-lol` | Write 1 to STATUS bit 1, which clears the sticky lol flag |
| `wait-cal` | Poll STATUS until cal_done is set |
| `wait-lock` | Poll STATUS until lock is set |
| `read` | Read every register and print STATUS decoded, DIVN, BAND, FINE, ICP, COUNT, TRIMUP and TRIMDN |

A wait reads STATUS back to back, one read every three reference cycles, so it ends up to four cycles after the controller sets the flag. It stops early when cal_fail is set, and gives up after `--lock-cycles` reference cycles of waiting. A wait that is not met prints the registers and ends the session there.

| Option | Effect |
|---|---|
| `--steps LIST` | Step list in place of the ratios |
| `--fit PATH` | parameters.json of a fit (model bench or `python -m model.fit`), by default the committed tt fit `tb/cocotb/model_fit_tt.json` |
| `--band-step LSB` | Band step of a plain `calcfg` step in place of the one computed from the fit |
| `--no-auto-recal` | Leave CTRL.auto_recal clear on `enable` |
| `--lock-cycles N` | Reference cycles that each wait may take (default 2500, 10 us) |
| `--seed N` | Starting phase of the divider |
| `--out DIR` | Run folder (default `build/bringup`) |

## What it prints

The script first prints the step list. The session writes each step to `progress.jsonl` in the run folder as soon as the step is done, and the script prints one line for it while the simulation goes on. A write gives the register, the value and the reference cycle of the write. A wait gives the reference cycles and the time from the last CTRL or DIVN write (or from reset, before either) to the read that showed the flag, and how long the wait itself took. The simulator's own output goes to `session.log` and the compile's to `compile.log` in the run folder. The last lines give the simulated time and the script's CPU time (`cpu_s`), which includes the simulator's.

| Exit code | Meaning |
|---|---|
| 0 | Every step was done and every wait was met |
| 1 | The input was refused, the register block answered PSLVERR, the bench refused an access, or the simulation could not run or stopped before the session ended |
| 2 | A wait was not met |

## Errors

The script checks the whole step list before it starts the simulator, and refused input leaves the run folder untouched. Each message names the step where it can, and ends in "nothing was run".

| Input | Message |
|---|---|
| `bringup.py 11` | `step 3 (divn=11): DIVN 11 is outside 12 to 20` |
| `bringup.py sixteen` | `step 3 (divn=sixteen): 'sixteen' is not a number` |
| `--steps "divn=16,reset,enable,wait-lock"` | `step 1 (divn=16) writes a register before the first reset; put reset first, for example --steps reset,calcfg,divn=16,enable,wait-lock,read` |
| `--steps "read,reset"` | `step 1 (read) reads the registers before the first reset` and the same advice |
| `--steps ""` | `the step list is empty` |
| `--steps "reset,divn"` | `step 2 (divn) needs a value, for example divn=16` |
| `--steps "reset,stop"` | `step 2 (stop) is not a step`, followed by the list of steps |
| both ratios and `--steps`, or neither | `give either the ratios or --steps, not both`, or `give the N to start at, or a step list with --steps` |
| a missing `--fit` | `the fit PATH is missing` |

The bench and the register block keep their own rules behind these checks. The harness refuses any APB access before its reset is released (`write to 0x04 before reset is released`), and a DIVN outside 12 to 20 that reaches the register block answers PSLVERR. The script then prints the step's line as refused and, for example, `step 2 (divn=25): the register block answered PSLVERR and did not take DIVN 25`, and exits with 1. When the simulation ends before the session's last entry, the script prints `the simulation stopped after step K of N without finishing the session` with the path of `session.log`, and exits with 1.

## Example

`scripts/bringup.py 16 17` on the committed tt fit of the 32-band ring, at commit f06d05a, printed:

```
bringup: 10 steps on the fit model_fit_tt.json: reset,calcfg,divn=16,enable,wait-cal,wait-lock,read,divn=17,wait-lock,read
 1/10 reset      reset released at cycle 6
 2/10 calcfg     wrote CALCFG 0x00e60086 (band step 230 LSB) at cycle 9
 3/10 divn=16    wrote DIVN 16 at cycle 12
 4/10 enable     wrote CTRL 0x3 at cycle 15
 5/10 wait-cal   cal_done after 984 cycles (3.94 us) from the CTRL write, 984 cycles waited
 6/10 wait-lock  lock after 1185 cycles (4.74 us) from the CTRL write, 201 cycles waited
 7/10 read       STATUS 0x00000505 locked (lock 1, lol 0, cal_done 1, cal_fail 0, fine_sat 0), DIVN 16, BAND 24, FINE 596, ICP 24, COUNT 64, TRIMUP 263, TRIMDN 236
 8/10 divn=17    wrote DIVN 17 at cycle 1236
 9/10 wait-lock  lock after 216 cycles (0.86 us) from the DIVN write, 216 cycles waited
10/10 read       STATUS 0x00000505 locked (lock 1, lol 0, cal_done 1, cal_fail 0, fine_sat 0), DIVN 17, BAND 24, FINE 864, ICP 24, COUNT 64, TRIMUP 263, TRIMDN 236
bringup: 10 steps done in 5.94 us of simulated time
cpu_s = 6.94
```

The trim's counts 263 and 236 give pump code round(6 x 225/1024 x 499/27) = 24. The change to 17 moved the fine code first by half the band step of 230 LSB (CALCFG bits 25:16 hold 0xe6), and the integral path took it the rest of the way to 864 in the same band. The figures are the model's at tt, from a schematic fit. A run costs about 7 s of CPU. On the same commit, `pytest tests/test_bringup.py` (35 tests, four of them in the simulator) took 15.0 s of CPU and 13.2 s of wall time.

## When it does not lock

| What STATUS shows | Meaning | What you do |
|---|---|---|
| state calibration failed, cal_fail 1 | No band reaches N f_ref. The pump and PFD are off and oe stays low. COUNT holds the last count at the end of the range | Check N against the DCO's range at the corner, then write DIVN or clear and set CTRL.enable |
| state calibration failed, cal_fail 1, cal_done 0, TRIMUP not above TRIMDN by 1/64 of their sum | The trim found a pump of the wrong sign or with almost no gain. The pump and PFD are off and oe stays low | Check the pump and the ring's control input, then write DIVN or clear and set CTRL.enable |
| state acquisition, cal_done 1, lock 0 | Calibrated, but the loop has not settled. After 500 cycles of acquisition without lock the controller sets lol and searches the bands again | Wait. If lol is set and it still does not lock, check N against the DCO's range at the corner, then clear and set CTRL.enable |
| lol 1 | Loss of lock since the flag was last cleared, or no lock within 500 cycles of the start of acquisition or of a DIVN write. The bands have been searched again, with a trim when auto_recal is set | Write 1 to STATUS bit 1 to clear it (step `clear-lol`). A lol that returns means the acquisitions keep failing, and the search repeats every few microseconds until the loop locks or you clear CTRL.enable. After a loss of lock without auto_recal the acquisition is not watched again, so poll STATUS.lock |
