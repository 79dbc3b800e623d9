# esker-fabric hybrid PLL

esker-fabric is a hybrid PLL that clocks the fabric of a network-on-chip. It synthesises 3.0 to 5.0 GHz from a 250 MHz reference (N = 12 to 20) on the ASAP7 predictive kit at 0.7 V, and is designed at transistor level. The loop splits its control in two. An analog proportional path (TSPC PFD, matched charge pump, 10 kOhm resistor and 150 fF ripple capacitor) moves the gate of a PMOS header that lightly starves a three-stage ring. A digital integral path (bang-bang sampler, accumulator and sigma-delta modulator at 250 MHz, in SystemVerilog) moves the ring's fine capacitor code. The ring has 32 bands (band[4:0]) and a 10-bit fine code. A controller in SystemVerilog (`pll_ctrl`) sequences start-up, searches the band, trims the pump current, detects lock and loss of lock, and holds the register block.

```
 ref ─┬──────────────► PFD ──up/dn──► CP ──► vctl ──┐  R to vcm, C2 to ground
      │                 ▲                           ▼
      ├──► BBPD ──early─┼──► integral path ──fine──► DCO ──► OUTBUF ──► clk_out (30 fF, gated by oe)
      │      ▲          │  (SV, accumulator          │ band        │
      │      │          │   and sigma-delta)         │             │
      │      └──────────┴──── div ◄── SWALLOW ◄── PRESCALER 4/5 ◄──┘ clk_fb
 BIAS (beta multiplier) ──► CP, vcm            pll_ctrl (APB, sequencer, band search, trim, lock)
```

## Results

Every figure below names the run that made it and says where it comes from. No block is drawn on ASAP7, so the transistor figures come from schematics (ideal R and C scaled by the corner's passives, 0.15 fF of wire on every net, doubled for the wire = 2 rows). The model figures come from the z-domain loop model in `model/`, fitted at each corner to block benches on the same schematics, with the controller's SystemVerilog closed around it in cocotb.

### Closed loop on transistors

The loop bench (`scripts/loop.py`, bench `loop`) runs the whole PLL as transistors, every analog block with the integral path of the logic in `d_cosim`, at N = 20. It fits the model's blocks at the corner, chooses the band, fine code and pump code (G = 0.26) from the fit, corrects the fine code with a 10 ns probe of the whole core, and starts 5 LSB below the target with a 100 ps phase error, for 236 ns at a 4 ps step. The lock test needs the last 40 of 59 cycles within 10 ps of the final error, the final error within 15 ps of zero, and decisions of both signs. Figures from `signoff sim signoff/pll.toml loop` (development runs 5 and 6 on the loop bench of commit 3a13486, `doc/loop_bench.md`):

| Row | Limit | tt | tt, wire 2 | ss | ss, wire 2 | ff | ff, wire 2 |
|---|---|---|---|---|---|---|---|
| Locks and holds lock (transistor) | 1 | 1, settles in 52 ns | 1, 48 ns | 1, 56 ns | 1, 48 ns | run stops (open) | 1, 48 ns |
| Final phase error (transistor) | within 15 ps | +1.58 ps | +1.82 ps | +0.89 ps | +0.29 ps | | +2.78 ps |
| Reference spur (transistor, noiseless) | at most -35 dBc | -63.8 dBc | -64.5 dBc | -73.5 dBc | -65.3 dBc | | -63.0 dBc |
| Power of the core at 5 GHz (transistor) | at most 13 mW | 0.672 mW | 0.679 mW | 0.485 mW | 0.493 mW | | 1.021 mW |
| Model against transistors, first 15 cycles (model and transistor) | at most 20% | 6.9% | 7.0% | 1.5% | 8.8% | | 6.6% |
| CPU time of the bench | 30 minutes | 24.0 min | 23.3 min | 22.2 min | 22.1 min | | 26.2 min |

At ff with wire 1 the run stops with "Timestep too small" near a switching edge, in every configuration tried (`doc/loop_bench.md`), so its rows stay open in `signoff/pending`. The lock transient at tt is plotted in `doc/lock_transient_tt.png`.


### Model rows

The model bench (`scripts/model_bench.py`, bench `model`) fits the blocks at the corner and closes the controller around the model: cold starts at every N, relocks after every change of one, a trim at N = 12 with DIVN moved to 20 and back, and the bandwidth and peaking at every band and pump code that a trim or a lock reached. The figures are from `scripts/model_bench.py --parameters` on the fits of `signoff sim signoff/pll.toml model` (circuits of commit 6bb9fc1) with the trim target of commit 3a13486, and the jitter from the whole bench runs of commit 6bb9fc1 (`doc/model.md`).

| Row | Limit | tt | tt, wire 2 | ss | ss, wire 2 | ff |
|---|---|---|---|---|---|---|
| Cold start (model) | 5 us | 4.752 us | 4.808 us | 4.856 us | 4.852 us | 4.736 us |
| Relock after N +- 1 (model) | 1 us | 0.968 us | 0.980 us | 0.892 us | 0.972 us | 0.956 us |
| Bandwidth after trim (model) | 7 to 13 MHz | 9.54 to 11.02 | 9.58 to 10.59 | 10.72 to 12.13 | 10.39 to 11.93 | 9.91 to 10.44 |
| Peaking (model) | 1.5 dB | 0 | 0 | 0 | 0 | 0 |
| Integrated jitter, 1 to 125 MHz (model with transistor noise) | 5 ps | 2.85 ps | 2.87 ps | 3.07 ps | 2.99 ps | 2.60 ps |

The fit at ff with wire 2 stopped in the ring's kick run before the fix of commit 3a13486, so that column comes from the sign-off run only. Every noise figure uses BSIM-CMG's default noise parameters, because the kit's model cards set none. Cold starts and relocks are run from one divider phase each, and a sweep of phases at ss found cold starts of up to 5.2 us (`signoff/pending`, `model_div_waveform`). The relock margin is about 2% (see `doc/blocks/logic.md`).

### Block rows

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| Lowest frequency, band 0 fine 0 (schematic) | at most 3.0 GHz | 2.627 GHz | ff, -40 C, wire 1 | bench `osc`, `signoff sim signoff/pll.toml osc --corner tt,ss,ff` at commit 38f9b3a |
| Highest frequency, band 31 fine 1023 (schematic) | at least 5.0 GHz | 5.491 GHz | ss, 125 C, wire 2 | same |
| Least overlap of adjacent bands (schematic) | at least 5% | 7.65% | ss, 125 C, wire 1 | same |
| Largest fine step (schematic) | at most 0.05% | 0.0414% | ff, -40 C, wire 2 | same |
| Static phase error, 50 seeds of 20 mV mismatch, mean + 3 sigma (schematic) | at most 15 ps | 4.51 ps | ss, wire 2 | bench `pfd`, commit e314a42 |
| Sampler decisions of the wrong sign at +-20 ps, -40 and 125 C (schematic) | 0 | 0 | every corner | bench `sampler`, commit e314a42 |
| Pump trim scaling error, codes 12 to 63 (schematic) | at most 2.5% | 1.18% | ss | bench `pump`, commit cb1125a |
| Logic bench failures, cases (logic simulation around the model) | 0, at least 6 | 0 failures in 15 cases | committed tt fit | bench `logic` (`scripts/logic_bench.py`) at commit 236dd05 |
| Unknown outputs after reset (logic simulation) | 0 | 0 at 21 points | | bench `reset` (`scripts/reset_bench.py`) at commit 236dd05 |

The block notes in `doc/blocks/` hold every corner, temperature and wire load, the crossings where they were run, the CPU time of each bench and the design failures met on the way. `doc/model.md` describes the model, its fits and the jitter estimate by source (plotted in `doc/phase_noise_by_source.png`). `doc/design_review.rst` lists every review finding with the test that covers it.

The rows of the specification that are not met yet, and the parts not built yet, stand with their reasons in `signoff/pending`, which every sign-off run prints.

## Using it

You need this machine's tools: ngspice 45 with OSDI, Icarus Verilog, Verilator, Yosys, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The project's sign-off is `signoff run signoff/pll.toml`, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the Python environment, runs the closed loop on transistors at tt (`signoff sim signoff/pll.toml loop --corner tt`, which also runs the doubled wire load, each run about 23 minutes of CPU) and writes the lock transient plot `doc/lock_transient_tt.png` |
| `make test` | Runs the unit tests, the logic testbenches with lint and synthesis check, the reset test, the output-gate test and `signoff run signoff/pll.toml` |
| `make sign` | Runs the sign run of the loop at tt (reference steps of +20 and -20 ps from lock) and checks each correction's sign |

`.ci/run` installs what the tests need (make and python3-venv from Debian, Python packages from PyPI into `.venv`), checks that the machine provides ngspice, Icarus, Verilator, Yosys, signoff and the kit, and calls `make test`. The whole run takes under an hour on 8 cores, and `doc/ci_time.md` records its time and the cost of every bench.

`scripts/bringup.py` programs the controller through the model as software would (`doc/bringup.md`).

## Repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, with the reason for each size beside the device; `divider.sp` and `pll_core.sp` only connect blocks |
| benches/ | Block benches as plain ngspice decks; `benches/model/` holds the decks of the model's fits, `benches/behavioural/` the development models that closed the first loop |
| rtl/, tb/ | The controller and the integral path in SystemVerilog, their Icarus testbenches, and the cocotb logic bench around the model in `tb/cocotb/` |
| model/ | The z-domain loop model, its block fits and the jitter estimate |
| scripts/ | The sign-off benches (loop, osc, pfd, sampler, pump, model, logic, reset), their measurements, the bring-up script and the plots |
| signoff/ | `pll.toml`, the locked `pll.limits.toml` and the pending list |
| doc/ | Block notes, the model and loop bench notes, the bring-up guide, the design review table, CI time and the plots with their generators |
| tests/ | Unit tests of the measurement and model code, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
