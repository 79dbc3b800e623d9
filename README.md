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

### Closed loop on transistors

The loop bench runs the whole PLL as transistors (every analog block, with the integral path in `d_cosim`) at N = 20, from preset codes with the fine code 12 LSB below its target, vctl at vcm and a 100 ps phase error, for 300 ns at a step of 1 ps. The integral path starts at 0.5 LSB a cycle and the pump code is set for a proportional gain G = 0.23. `signoff run signoff/pll.toml` runs it at every corner (bench `loop`, on schematics).

| Figure | Value | Run |
|---|---|---|
| Locked (the last 40 of 74 cycles within 10 ps of the final error, final error within 15 ps of zero, decisions of both signs) | 1 at tt | `signoff run` (bench `loop`) in the clean-clone CI check of commit 4cf72f5 |
| Settling time, final phase error | 112 ns, -0.3 ps | same |
| Reference spur | -64.3 dBc | same |
| Power of the core at 5 GHz | 0.311 mW | same |
| CPU time of the run with its open-loop runs | 63 minutes (the plan's budget is 12) | same |
| Chosen codes at tt | band 12, fine 461, pump code 25, Kv/f 0.936 per V | same |
| tt at wire 2 | locked, settles in 100 ns, spur -65.2 dBc, 0.317 mW | same |
| ff | not locked at wire 1 (settles in 160 ns, after the lock window), locked at wire 2 (108 ns) | same |
| ss | not locked at either wire load: the sampler's output falls back 1.24 ns after a reference edge at 125 C, and the spur is -34.4 dBc (-33.6 dBc at wire 2) | same |
| Sign of the correction after a +20 ps and a -20 ps reference step | right at vctl (-1.23 mV, +2.49 mV) and at the fine code (+2.25 LSB, -1.25 LSB) | bench `sign` at tt, same check, 2034 s of CPU |

The lock transient at tt is plotted in `doc/lock_transient_tt.png`. `doc/loop_bench.md` holds every run with its options, and the failures met on the way. The acquisition cycle model in `scripts/schedule.py`, fitted to the transistor runs, chose the integral path's start gain.

### Blocks

| Figure | Value | Run |
|---|---|---|
| DCO range, band 0 fine 0 to band 15 fine 1023 | 2.225 to 8.145 GHz | `benches/osc.sp`, tt |
| Least overlap of adjacent bands | 14.9% | `benches/osc.sp`, tt |
| Largest fine step | 0.0407% | `benches/osc.sp`, tt |
| Ring gain Kv/f at the rest point | 0.84 to 0.93 per V | `benches/osc.sp`, tt |
| DCO range at ss | 1.436 to 6.114 GHz | `benches/osc.sp`, ss |
| Divider ratio, N = 12 to 20 at 5 GHz | exactly N input cycles | `benches/divider_ratio.sp`, tt |
| div duty cycle | 34 to 39% (N = 12 to 15), 50 to 60% (N = 16 to 20) | `benches/divider_ratio.sp`, tt |
| Prescaler highest frequency, ss and doubled wire | 12 GHz | `benches/prescaler_fmax.sp`, ss, wire 2 |
| PFD reset pulse, equal edges | 31.5 ps | `benches/pfd_skew.sp`, tt |
| PFD linearity, -100 to +100 ps | within 0.43 ps | `benches/pfd_skew.sp`, tt |
| Sampler against PFD, no mismatch | +0.8 to +1.5 ps | `benches/bbpd_offset.sp` and `benches/pfd_skew.sp`, tt |
| Pump up/down mismatch, code 21, vcm +-80 mV | 0.41% at most | `benches/cp_dc.sp`, tt |
| Net pump charge per cycle in lock | 0.033 fC | `benches/cp_lock.sp`, tt |
| Bias settling after enable | 9.3 ns | `benches/bias_start.sp`, tt |
| Shortest clk_out pulse as oe toggles at random phases, 5 GHz | 100.6 ps (at least 80 ps needed) | `scripts/outbuf_gate.py`, tt |
| Integral path testbench | 12 cases passed | `tb/tb_pll_integral.sv`, Icarus |

The block notes in `doc/blocks/` hold the rest of each block's figures, the corners that were run and those that were not, and the design failures met on the way.

The rows of the specification that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`, which every sign-off run prints.

## Using it

You need this machine's tools: ngspice 45 with OSDI, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The project's sign-off is `signoff run signoff/pll.toml`, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the Python environment, runs the closed loop at the typical corner (`signoff sim signoff/pll.toml loop --corner tt`, which also runs the doubled wire load, each run about 63 minutes of CPU) and writes the lock transient plot `doc/lock_transient_tt.png` |
| `make test` | Runs the unit tests, the integral path's Icarus testbench, the output-gate test, the sign test of the loop on transistors and `signoff run signoff/pll.toml` |

`.ci/run` installs what the tests need (make and python3-venv from Debian, Python packages from PyPI into `.venv`) and calls `make test`. The sign-off runs the whole transistor loop at three corners and two wire loads side by side, and the whole of `.ci/run` took 67 minutes on 8 cores in the clean-clone check of commit 4cf72f5. On fewer cores it takes longer in proportion.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, with the reason for each size beside the device; `divider.sp` and `pll_core.sp` only connect blocks |
| benches/ | Block benches as plain ngspice decks; `benches/behavioural/` holds the development models that closed the loop before the transistor blocks |
| rtl/, tb/ | The integral path in SystemVerilog, its `d_cosim` wrapper and its Icarus testbench |
| scripts/ | The loop bench, its measurements, the acquisition cycle model, the sign check, the output-gate test and the plot |
| signoff/ | `pll.toml`, the locked `pll.limits.toml` and the pending list |
| doc/ | Block notes with their figures and design failures, the loop bench note and the design review table |
| tests/ | Unit tests of the measurement code, with their inputs in `tests/cases/` |
