# esker-fabric hybrid PLL

esker-fabric is a hybrid PLL that clocks the fabric of a network-on-chip. It synthesises 3.0 to 5.0 GHz from a 250 MHz reference (N = 12 to 20) on the ASAP7 predictive kit at 0.7 V, and is designed at transistor level. The loop splits its control in two. An analog proportional path (TSPC PFD, matched charge pump, 10 kOhm resistor and 150 fF ripple capacitor) moves the gate of a PMOS header that lightly starves a three-stage ring. A digital integral path (bang-bang sampler, accumulator and sigma-delta modulator at 250 MHz, in SystemVerilog) moves the ring's fine capacitor code. The proportional path sets the bandwidth, so no large loop capacitor is needed, and the integral path holds the frequency, so vctl rests near a fixed point where the pump is matched.

```
 ref ─┬──────────────► PFD ──up/dn──► CP ──► vctl ──┐  R to vcm, C2 to ground
      │                 ▲                           ▼
      ├──► BBPD ──early─┼──► integral path ──fine──► DCO ──► OUTBUF ──► clk_out (30 fF, gated by oe)
      │      ▲          │  (SV, accumulator          │ band        │
      │      │          │   and sigma-delta)         │             │
      │      └──────────┴──── div ◄── SWALLOW ◄── PRESCALER 4/5 ◄──┘ clk_fb
 BIAS (beta multiplier) ──► CP, vcm
```

## Results

Every figure below names the run that made it. All come from schematics (ideal R and C, 0.15 fF of wire on every net), since no block is drawn on ASAP7, and none from an extracted layout or from the model, which is not built yet.

RESULTS_TABLE

The rows of the specification that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`, which every sign-off run prints.

## Using it

You need this machine's tools: ngspice 45 with OSDI, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The project's sign-off is `signoff run signoff/pll.toml`, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the Python environment, runs the closed loop at the typical corner (`signoff sim signoff/pll.toml loop --corner tt`, about 40 minutes of CPU) and writes the lock transient plot `doc/lock_transient_tt.png` |
| `make test` | Runs the unit tests, the integral path's Icarus testbench, the output-gate test, the sign test of the loop on transistors and `signoff run signoff/pll.toml` |

`.ci/run` installs what the tests need (make and python3-venv from Debian, Python packages from PyPI into `.venv`) and calls `make test`.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, with the reason for each size beside the device; `divider.sp` and `pll_core.sp` only connect blocks |
| benches/ | Block benches as plain ngspice decks; `benches/behavioural/` holds the development models that closed the loop before the transistor blocks |
| rtl/, tb/ | The integral path in SystemVerilog, its `d_cosim` wrapper and its Icarus testbench |
| scripts/ | The loop bench, its measurements, the sign check, the output-gate test and the plot |
| signoff/ | `pll.toml`, the locked `pll.limits.toml` and the pending list |
| doc/ | Block notes with their figures and design failures, the loop bench note and the design review table |
| tests/ | Unit tests of the measurement code, with their inputs in `tests/cases/` |
