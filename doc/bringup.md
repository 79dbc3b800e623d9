# Bring-up

`scripts/bringup.py` programs the PLL's register block as bring-up software does and reports what the controller settled on. The controller (`rtl/pll_ctrl.sv`) runs in Icarus under cocotb, closed around the loop model's plant at the corner of a fit, so you can try a register sequence before silicon. It uses the same bench as the logic and model benches (`tb/cocotb/harness.py`).

## Starting the PLL

You bring the PLL up with three writes and a wait:

1. Write CALCFG with the band step in fine LSBs (bits 25:16), log2 W_t = 8 (bits 7:4) and log2 W_b = 6 (bits 3:0). The band step must come from the DCO's measured bands, because its reset value of 256 is a placeholder. The script takes it from the fit unless you give `--band-step`.
2. Write DIVN with N (12 to 20). Any other value answers PSLVERR and is not taken.
3. Write CTRL with enable (bit 0) and, normally, auto_recal (bit 1).
4. Poll STATUS until lock (bit 0) is set. oe rises in the cycle after lock, so the fabric's clock starts only then.
5. Read STATUS, BAND, FINE and ICP for the state and the codes in use, and COUNT, TRIMUP and TRIMDN for the last counts of the calibration.

To change the ratio later, write DIVN again. A change of one keeps oe high and relocks without a calibration, and a larger change runs the band search again with the pump code held, with oe low until lock.

## Running the script

```
.venv/bin/python scripts/bringup.py 16
.venv/bin/python scripts/bringup.py 16 17 12
```

The first argument is the N to start at, and each further one is written to DIVN in turn once the PLL has locked. The script prints, for each N, the reference cycles from the CTRL or DIVN write to lock and the registers it read.

| Option | Effect |
|---|---|
| `--fit PATH` | parameters.json of a fit (model bench or `python -m model.fit`); default the committed tt fit `tb/cocotb/model_fit_tt.json` |
| `--band-step LSB` | CALCFG band step in place of the one computed from the fit |
| `--no-auto-recal` | Leave CTRL.auto_recal clear |
| `--lock-cycles N` | Reference cycles to wait for lock (default 2500, 10 us) |
| `--seed N` | Starting phase of the divider |
| `--out DIR` | Run folder (default `build/bringup`), which keeps `session.log` with the simulator's output |

The script exits with 0 when every step locked, 2 when one did not, and 1 when the session could not run or a write answered PSLVERR.

## Example

`scripts/bringup.py 16 17` on the committed tt fit of the 32-band ring (on the RTL of commit 3a13486) printed:

```
N 16: 1183 cycles (4.73 us)
  STATUS 0x00000505: state locked, lock 1, lol 0, cal_done 1, cal_fail 0, fine_sat 0
  BAND 24, FINE 596, ICP 24
  COUNT 64, TRIMUP 263, TRIMDN 236
  CTRL 0x3, DIVN 16, CALCFG 0x00e60086, LOOPCFG 0x00002670
N 17: 212 cycles (0.85 us)
  STATUS 0x00000505: state locked, lock 1, lol 0, cal_done 1, cal_fail 0, fine_sat 0
  BAND 24, FINE 863, ICP 24
  COUNT 64, TRIMUP 263, TRIMDN 236
  CTRL 0x3, DIVN 17, CALCFG 0x00e60086, LOOPCFG 0x00002670
```

The trim's counts 263 and 236 give pump code round(6 x 225/1024 x 499/27) = 24. The change to 17 moved the fine code first by half the band step of 230 LSB (CALCFG bits 25:16 hold 0xe6), and the integral path took it the rest of the way to 863 in the same band. The figures are the model's at tt, from a schematic fit.

## When it does not lock

| What STATUS shows | Meaning | What you do |
|---|---|---|
| state calibration failed, cal_fail 1 | No band reaches N f_ref. The pump and PFD are off and oe stays low. COUNT holds the last count at the end of the range | Check N against the DCO's range at the corner, then write DIVN or clear and set CTRL.enable |
| state calibration failed, cal_fail 1, cal_done 0, TRIMUP not above TRIMDN by 1/64 of their sum | The trim found a pump of the wrong sign or with almost no gain. The pump and PFD are off and oe stays low | Check the pump and the ring's control input, then write DIVN or clear and set CTRL.enable |
| state acquisition, cal_done 1, lock 0 | Calibrated, but the loop has not settled | Wait longer. If it still does not lock, clear and set CTRL.enable to calibrate again |
| lol 1 | Loss of lock since the flag was last cleared, or no lock within 500 cycles of a DIVN write. The bands have been searched again, with a trim when auto_recal is set | Write 1 to STATUS bit 1 to clear it |
