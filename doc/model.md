# Loop model

The loop model (`model/`) is the PLL as a sampled loop at the reference rate of 250 MHz. Its analog parameters come from block benches that the model bench runs at the corner in hand, through the corner's header and the netlists of the cells that signoff writes, and the divider's high time follows from the swallow counter's logic. The model carries the proportional path (PFD, pump, R and C2, the ring's header and its frequency against vctl and code), the divider's waveform, the sampler with its offset, and, for its own runs, the integral path of the logic. The model bench also closes the controller (`rtl/pll_ctrl.sv` in Icarus, driven from cocotb) around the same plant, and that closed loop gives the cold-start, relock, bandwidth and peaking rows.

## Equations

### One reference cycle

The plant advances one reference period T = 4 ns at a time, in 80 sub-steps of h = 50 ps. The controls that the logic holds after a reference edge apply for the whole period that follows it.

The PFD sets up at the reference edge and dn at each rising edge of div, and clears both as soon as both are set. It is held clear while pfd_en is low. The controller changes pfd_en on the falling edge of ref, so in the closed runs (`Plant(..., pfd_falling=True)`) a change of pfd_en after a reference edge reaches the PFD half a period later: the first reference edge after it rises is the next one, and it clears both flops when it falls. Its reset pulse and its balance (within 0.2 ps, PFD note) are not modelled. While up is set the pump sinks I_up(icp)(1 + a_up v) from vctl, and while dn is set it sources I_dn(icp)(1 + a_dn v), where v is vctl less vcm. force_up and force_dn add the same currents for the whole period. Neither flows until the bias has been enabled for its settling time, or while cp_en is low. The pulses are integrated exactly over each sub-step, which gives the sub-step's mean current ī.

The pump drives R to vcm and C2 to ground, and the ring sees vctl through the header pole τh. Both are discretised by the bilinear transform on the sub-step, with the input held over it:

```
v[n+1] = a v[n] + (1 - a) R ī[n],        a  = (1 - h/2τ) / (1 + h/2τ),   τ = R C2
w[n+1] = ah w[n] + (1 - ah) v̄[n],        ah = (1 - h/2τh) / (1 + h/2τh)
```

v̄ and w̄ are the means over the sub-step (the trapezoid of its two ends). With τ or τh at zero the element passes its input through. The transform runs on the sub-step rather than on T itself because the ripple pole, 1/(2π R C2) = 102 MHz at tt, lies close to the reference's Nyquist frequency, where a transform at T would fold it onto a negative real pole.

The ring runs at

```
f = f0(band, fine) (1 + r(w̄))
```

where r is the ring's measured change of frequency against vctl in the band nearest 5 GHz, interpolated between the measured offsets and scaled by each band's Kv/f. It is held at the ends of the measured range of ±80 mV, which is the pump's compliance.

The period at rest is

```
P(band, fine) = A(band) - S(band) s(fine)
A(band)       = A0 - SB (L - q L (1 - L) - r L (1 - L)(1 - 2L)),   L = Σ vk bandk
S(band)       = s0 + s1 A + s2 A²
s(fine)       = Σ wj finej + c(fine)
```

The band bank's weights vk come from each band bit set alone at fine 0, and q and r make the single bits add up to the top band and reproduce the band with all but the top bit set. Each fine weight wj is the bit's effect toggled beside the others at mid-scale (cleared from code 511, and the top bit set on 511), and the four low bits are measured together and split in binary. Bits set together move the period by more than the sum of their weights, so c corrects the share by the drift measured on both sides of every unit boundary (63 and 64 up to 959 and 960), interpolated in code between them and zero at both ends. The ring's upper four bits are 15 equal units of 64 LSB (DCO note), which the binary weights of bits 6 to 9 stand in for, and with a knot on each side of every boundary each unit's own weight and the curvature along the code are measured, while the six binary weights shape the codes inside a unit. A curve whose steps grow 36% along the code, as the unit bank's do in band 31, is held within one LSB at every code by this fit (`tests/test_model_fit.py`), where knots at 255, 511, 512 and 767 alone missed it by up to 8.8 LSB (design review, R15-4). A and S are taken as measured in the bands where the fit measured both ends of the fine code. Both banks' steps therefore carry their measured nonlinearity, and the carry from 511 to 512 is measured.

The divider counts ring cycles. div rises after N = 4M + A of them and falls after H cycles, where H is the swallow counter's first M - 2 prescaler cycles, the first A of which count 5 (4 at N = 12, 12 at N = 20, as in the divider note). M and A are read at the terminal count, so a change takes effect at the next rising edge of div. Edge times are interpolated within the sub-step. The PFD takes the edges from a prediction at the sub-step's start, corrected once from the mean frequency that its pulses give.

The sampler's decision at a reference edge is the level of div at the edge plus its offset, ts(after a lag) or ts(after a lead) depending on the previous decision. A divided edge that leads by more than div's high time is therefore read as a lag, as on silicon (DR-14). The phase error is the divided rising edge nearest the reference edge less the reference edge, positive when div lags.

### Integral path

For its own runs the model closes the loop with `model.integral.IntegralPath`, which follows `rtl/pll_integral.sv`: an accumulator of 10 integer and 6 fractional bits, a gain of 512 >> shift in 1/64 LSB that starts at ki_start and halves at every sign change of the decisions down to 1/16 LSB, saturation at 0 and 1023 + 63/64, and a first-order modulator on the fraction that holds the top code. A decision made at reference edge k moves the fine code that holds from edge k + 2.

### Sampled-loop transfer

For the bandwidth and peaking the network is composed over the 80 sub-steps into a reference-cycle state space, x[k+1] = A x[k] + B q[k], with a charge q delivered at the reference edge and the integral of w over the cycle C x[k] + D q[k]. A phase error e gives q = -Icp e, with Icp the mean of the two directions at the code. The divided edge moves by Kv/f times that integral, so

```
H(z) = Kv/f · Icp · (C (zI - A)⁻¹ B + D),     H(1) = G = Icp R Kv/f
T(z) = H(z) / (z - 1 + H(z))
```

T is the jitter transfer from the reference to the output. The bandwidth is the frequency at which |T(e^jωT)| falls to 1/√2, and the peaking is the largest value of 20 log |T| below f_ref/2 (0 dB when it never exceeds 1). G, and so the bandwidth, does not depend on N, because Kv is proportional to f. The bang-bang integral path is left out of T. It moves the code by 1/16 LSB a cycle in lock.

### Agreement with the transistor loop

The model runs from the transistor run's start (band, pump code, fine code against its target, vctl, the first phase error and ki_start) and its phase errors e_m are compared with the transistor run's e_t over the first 15 cycles:

```
agreement = 100 · rms(e_m - e_t) / rms(e_t - ē_t),   ē_t = mean of the transistor run's last 10 cycles
```

as DR-16 defines it. A start placed in the model's terms gives the fine code as an offset from the model's own target, so the frequency error at the start is the one intended whatever the fit's absolute error.

## Parameters and their benches

The model bench (`scripts/model_bench.py`, bench `model` of `signoff/pll.toml`) runs these benches in its own run folder, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and writes the parameters to `parameters.json` there. The committed decks in `benches/model/` include `header.spice` and `cells.spice`, which signoff writes into the run folder. The DCO decks are generated by `model/fit.py`, because the number of band bits is read from the DCO's port list (band3 to band0 or band4 to band0) and the code schedule follows the corner. The pump deck's control section is generated there too, because the loop bench's fit takes other codes (loop bench note).

| Parameter | Bench | How it is read |
|---|---|---|
| vcm and the bias settling time | `bias_start.sp`: en rises through 1 kOhm, five pump units on vbn, R and C2 on vcm | Final vcm, and the last time that vcm or vbn lies outside 2 mV of its final value |
| I_up and I_dn against code, and their change with vctl | `pump_dc.sp`: bias and pump, vctl held at vcm, the pump forced up and then down | Codes 1 to 63 in 17 steps, interpolated between, each forced up and down at one operating point. The idle current is the loop resistor's and is taken off. No code moves it, so it is read once, from a DC sweep of vctl over vcm and vcm ± 80 mV. The slope with vctl comes from the same sweep, forced up and forced down, at codes 8, 32 and 63 |
| R and C2 | `network_ac.sp`: bias, idle pump at code 21 and the DCO's header gate, 1 A of AC test current into vctl | R from the real part of the admittance at 1 MHz, C2 from its imaginary part at 100 MHz. The values at 10 MHz to 1 GHz are kept as a check |
| Sampler offsets | `sampler.sp`: ref and div through 200 Ohm and two inverters, a 1 ns cycle that sets the previous decision, then a test edge with ref high for 2 ns. The decision is read 3.5 ns after the edge | Five bisections of the skew from -7.9 to +10.3 ps after a lag and after a lead, converted to the skew at the sampler's pins. A bound that never moves fails the fit |
| Band bank, fine span, Kv/f | `dco_scout`, then `dco_bands`: every band bit alone, all but the top one and all together at fine 0, fine 1023 in the bottom, middle and top bands, Kv/f at ±20 mV in the bottom and top bands, two bands at fine 512 held back as checks | Period from a straight-line fit of the output's rising edges over six to eight cycles. After a band change the window waits 1.5 ns for the opened switches' nodes to drain |
| Fine bank, header delay, curve against vctl | `dco_operating`, in the band whose mid-scale lies nearest 5 GHz: fine 0 and 1023, the codes of the fine weights (255, 383, 447, 479, 495, 496, 511, 1023) and the knots on both sides of every unit boundary (63 and 64, 127 and 128, up to 959 and 960), walked upwards so that each knot pair is one code apart, checks at 100 and 900, vctl steps of ±20 mV there and back, and vctl at ±40 and ±80 mV | Four measured cycles, after two cycles of settling that follow a step of one code and six that follow a jump. Fine 0 and 1023, the first code after 1023 and the vctl points are measured over six cycles. The header delay is where the edge-time lines before and after each vctl step cross, less the time of the step. The crossing level is fixed while the ring's swing follows vctl, so each step down is averaged with the step back up |
| Divider high time | none | The swallow counter's state sequence (divider note), exact in whole ring cycles. Its edge delays (0.06 of a cycle at tt) are left out |

The DCO runs load the ring with the clock buffer (`outbuf`, oe low, 30 fF on clk_out and a six-fin inverter on clk_fb for the prescaler), feed every code bit through 1 kOhm with 15 ps edges, and drive vctl through 100 Ohm. They run at a largest step of 2 ps, which `--step` changes. The ring runs about 400 ppm slow at 2 ps against 1 ps at 7.2 GHz (development run on the circuits of commit 0314441), so a caller that needs the code for an exact frequency must fit at the step of its own runs.

The fit reads five band bits as well as four. A development run at tt on the 32-band DCO of commit 2e61a70 (ports band4 to band0) fitted in 248 s of CPU, chose band 28 for 5 GHz and missed its four checks by at most 0.53%.

## Fit at tt

All figures come from the model bench on schematics, `signoff sim signoff/pll.toml model --corner tt` on commit 7b24727, which runs both wire loads.

| Figure | tt | tt, wire 2 |
|---|---|---|
| vcm | 0.346 V | 0.346 V |
| Bias settling after enable | 9.29 ns | 9.45 ns |
| R, as the pump's output sees it | 10.12 kOhm | 10.12 kOhm |
| C2, with the pump's devices, the header's gate and wire | 153.8 fF | 153.9 fF |
| Ripple pole | 102.3 MHz | 102.2 MHz |
| Header delay (the four steps) | 14.0 ps (7.4, 5.6, 20.2, 22.6) | 13.5 ps (8.8, 0.6, 24.5, 20.0) |
| Sampler switching skew after a lag, after a lead | 0.71 ps, 1.28 ps | 1.30 ps, 1.89 ps |
| Pump up and down at code 21 | 21.82, 21.87 uA | 21.82, 21.87 uA |
| Pump up at codes 25 and 63 | 25.71, 60.33 uA | 25.71, 60.33 uA |
| Pump up current's change with vctl, codes 8, 32, 63 | -0.65, -0.45, -0.43 per V | same |
| Kv/f in bands 15, 12 and 0, at ±20 mV | 0.813, 0.890, 0.911 per V | 0.835, 0.892, 0.911 per V |
| Ring frequency in band 12 at vctl -80, -40, -20, +20, +40, +80 mV | +4.50, +2.75, +1.54, -2.01, -4.82, -15.19% | +4.51, +2.75, +1.55, -2.02, -4.83, -15.22% |
| Bands 0, 8, 12 and 15, fine 0 to 1023 | 2.248-2.681, 3.332-4.185, 4.511-5.878, 6.386-8.510 GHz | 2.239-2.668, 3.289-4.123, 4.384-5.694, 5.914-7.873 GHz |
| Band and fine code for 5 GHz | 12, 464.0 | 12, 580.4 |
| Mean and smallest fine step over the 32 codes around it | 0.0247%, 0.0108% | 0.0263%, 0.0121% |
| Misses at the checks: bands 9 and 13 at fine 512, band 12 at fine 127 and 895 | 0.03, 0.71, 0.10, 0.08% | -0.01, 0.40, 0.11, 0.08% |
| G at code 21 in band 12 | 0.197 | 0.197 |
| Code for G = 0.21, its G, bandwidth and peaking | 23, 0.214, 9.83 MHz, 0 dB | 22, 0.206, 9.39 MHz, 0 dB |
| CPU time of the bench | 241 s | 247 s |

The pump's figures do not move with the wire load because the pump bench is a DC sweep.

## Against the transistor loop

The per-cycle trajectory of a transistor loop run is not committed. For a check of the model, the phase errors of the tt run that `doc/lock_transient_tt.png` plots (the first row of the loop bench note's table: N = 20, band 12, pump code 25, the fine code 12 LSB below its target, vctl at vcm, div 100 ps late, integral path at 0.5 LSB a cycle) were read off that plot by the pixel positions of its dots against its axis ticks, to about 1 ps (`tests/cases/read_lock_plot.py`, which writes `tests/cases/lock_transient_tt.csv`). The model was run from the same start with the tt fit of commit 7b24727 (`tests/cases/model_parameters_tt.json`).

| Figure | Transistor loop at tt (loop bench note) | Model at tt |
|---|---|---|
| Phase error in cycles 0 to 7 | 100, 94.7, 88.5, 82.3, 76.0, 71.9, 67.7, 63.5 ps (read off the plot) | 100, 93.3, 86.5, 80.9, 75.4, 70.0, 65.7, 62.2 ps |
| Agreement over the first 15 cycles (DR-16) | | 2.2% (limit 20%), against the trajectory read off the plot |
| Agreement with the pump code doubled (50) or halved (13) | | 43% and 47% |
| Band and fine code for 5 GHz | 12, 461 (1 ps step, whole core) | 12, 464.0 (2 ps step, DCO with its buffer) |
| Pump code for G = 0.23 | 25 | 25 |
| Locked | 1 | 1 |
| Settling time | 112 ns | 104 ns |
| Final phase error | -0.3 ps | +0.8 ps |
| Wire 2: settling time, final phase error | 100 ns, -1.9 ps | 112 ns, -0.8 ps |
| Share of the error taken off within the cycle at pump codes 22, 25 and 27 | 0.20, 0.20, 0.215 (cycle-model fits of the transistor runs) | 0.190, 0.214, 0.230 |

The settling times and final errors of the model come from the bench's own run of that start, in which the model chooses the pump code and the target from its fit. The transistor runs were fitted with a cycle model that took a share G of the error off in the cycle itself. The share that this model takes off within the cycle is G (1 - p), with p = exp(-T/(R C2)) = 0.076. It lies 5% below the cycle-model fit at code 22 and 7% above it at codes 25 and 27, while the whole trajectory at code 25 agrees within 2.2%. The cycle-model fits also fitted a latency and a target fraction of their own over 75 cycles, so their G is not quite the quantity computed here, and the spread that DR-25 notes was not looked into further. The agreement row itself is computed by the loop bench from its own run.

## Other corners

The fit was run by hand at ff and ss with wire 1 (`python -m model.fit --corner ff` and `--corner ss`, with the fit of commit ca4c23f on the circuits of commit 0314441).

| Figure | ff | ss |
|---|---|---|
| Result | fitted, 227 s of CPU | stopped at the sampler bench: every decision read div-lags 3.5 ns after the edge, whatever the skew, so the fit found no switching point |
| R, C2 | 8.54 kOhm, 131.9 fF | |
| Pump at code 21, up and down | 20.51, 20.53 uA | |
| Sampler after a lag, after a lead | 0.64 ps, 1.21 ps | |
| Kv/f over the three measured bands | 1.14 to 1.26 per V | |
| Band and fine code for 5 GHz | 6, 456.3 | |
| Check misses (bands 9 and 13, band 6 at fine 127 and 895) | -0.02, 0.37, 0.06, 0.06% | |
| Pump code for G = 0.23, and the model run from the loop bench's start | 22, locked, settles in 112 ns | |

At ss the sampler's failure is the one that stops the transistor loop there (sampler note), so the model bench fails at ss until the sampler is mended. At ff the model disagrees with the transistor loop, which chose pump code 21 and settled in 160 ns, after the lock window. That run was not compared cycle by cycle, and the cause was not looked into.

## Closed loop with the controller

After the fit the model bench builds `rtl/pll_ctrl.sv` with Icarus through cocotb's runner and runs `tb/cocotb/model_runs.py` on the fitted plant. The harness is the logic bench's (logic note): one call of `Plant.cycle` at every reference edge with the controller's outputs, `early` and div driven back from the plant's answer, and registers written over APB as software writes them (CALCFG with the band step computed from the fit, DIVN, then CTRL with enable and auto_recal, LOOPCFG at reset). The runs follow one another in this order, and the start at each N takes divider phase seed 1 + N:

1. A cold start at N = 12.
2. From lock, DIVN stepped by one up to 20 and back down to 12, each step timed from lock. A step whose start is not locked is first given a cold start at its own N, unless that cold start has already failed, and then the step counts as unlocked.
3. From lock at 12, DIVN 20 and then 12, with the pump code of the trim at 12 held (DR-05).
4. Cold starts at the other N.

| Figure | How it is formed |
|---|---|
| cold_start_us | Longest cold start, from the edge that completes the CTRL write to the first edge after which lock reads high. A run without lock counts as its limit of 2500 cycles (10 us). One whose search ends in cal_fail counts the same, but its wait stops at the failure |
| relock_us | Longest relock after a change of one, band steps included, from the edge that completes the DIVN write to lock. A run without lock counts as its limit of 500 cycles (2 us) |
| bandwidth_mhz | Printed twice, lowest and then highest, over every band and pump code that a trim set or a run locked at, from `model.analysis.bandwidth` |
| peaking_db | Highest peaking over the same settings |
| cold_start_worst_n, relock_worst_from_n, relock_worst_to_n | Where the worst case was met |
| unlocked_runs, closed_runs | Runs that never locked, and all timed runs |
| bandwidth_low_band, bandwidth_low_icp, bandwidth_high_band, bandwidth_high_icp | The settings of the two bandwidth ends |

The model's rows come from this closed loop at the corner of the fit, on the schematic. The table below holds the closed runs with the trim's present target (GainTarget 225), made by `scripts/model_bench.py --parameters` on the fits that `signoff sim signoff/pll.toml model --corner tt` and `--corner ss,ff` wrote on the circuits of commit 6bb9fc1, the 32-band ring. The fit at ff with wire 2 stopped in the ring's kick run (see the failures below), so that column is empty until the next whole run.

| Figure | tt | tt, wire 2 | ss | ss, wire 2 | ff |
|---|---|---|---|---|---|
| Cold starts, N = 12 to 20, cycles | 1165 to 1188 | 1175 to 1202 | 1179 to 1214 | 1176 to 1213 | 1166 to 1184 |
| cold_start_us (row 5 us) | 4.752, met | 4.808, met | 4.856, met | 4.852, met | 4.736, met |
| Relocks after a change of one, 16 of 16, cycles | 202 to 242 | 199 to 245 | 198 to 223 | 191 to 243 | 205 to 239 |
| relock_us (row 1 us) | 0.968, met | 0.98, met | 0.892, met | 0.972, met | 0.956, met |
| Stretch row of 0.5 us | missed | missed | missed | missed | missed |
| Trim at 12, DIVN 20 and back, cycles to lock | 607, 632 | 616, 624 | 635, 626 | 636, 607 | 602, 608 |
| Pump codes set by the trim or held at lock | 23 to 26 | 23 to 25 | 28 to 31 | 27 to 30 | 24, 25 |
| bandwidth_mhz (row 7 to 13 MHz) | 9.54 to 11.02, met | 9.58 to 10.59, met | 10.72 to 12.13, met | 10.39 to 11.93, met | 9.91 to 10.44, met |
| peaking_db (row 1.5 dB) | 0, met | 0, met | 0, met | 0, met | 0, met |
| cpu_s of the closed runs alone | 43.3 | 53.8 | 50.0 | 48.2 | 52.6 |

The relock margin is about 2%. Lock needs the integral gain at 1/16 LSB, reached through seven halvings whose half swings last about 2 (1/G + 1) cycles, and then one 64-cycle lock window, so relock falls with G while the bandwidth rises with it. The trim's target is set between the two (logic note). With GainTarget 210 the same fits gave 8.6 to 11.2 MHz and relocks of up to 0.996 us, and with the first target of 301, 13.6 to 17.3 MHz (model bench runs of commits 6bb9fc1 and 1f52750).

On the 16-band DCO the ff corner started at 3.56 GHz, so N = 12 to 14 had no band and ended in cal_fail, and the steps to or from them could not relock (runs at commit 2b6b045). The 32-band ring reaches every N at every corner.

## Cold starts over divider phases

The closed runs above take one divider phase a start, so their cold-start figure is not the worst over phases. `make cold-sweep` runs cold starts at every N from many phases, outside CI, on the committed tt fit and on the fits that `make cold-fits` makes (`signoff sim signoff/pll.toml model` at tt, ss and ff, each with both wire loads). `scripts/cold_sweep.py` gives each fit and N its own worker in its own run folder, which runs `tb/cocotb/cold_starts.py` on `rtl/pll_ctrl.sv` in Icarus under cocotb with the harness of the closed runs, at most `COLD_JOBS` (3) at once. Each start is timed as in the closed runs, from the edge that completes the CTRL write to lock, and a start without lock counts as its limit of 2500 cycles. The sweep prints each fit's summary and writes it to `build/cold-sweep/summary.json`, with every start and its acquisition trace in the workers' `starts.jsonl`.

### Phases

Each start sets two phases. The divider starts at phase k/K of its first divided cycle, and on the reference edge before the PFD is first released it is moved so that its next rising edge follows that edge by (13k mod K)/K of a reference period. k runs from 0 to K - 1 with K = 32, so each phase takes every value of a grid of 1/32, and the pairs spread over both (a rank-1 lattice). The second phase is set because the first alone leaves part of the reference period unreached. The band search waits for the ratio handshake, which runs on div's edges, so the calibration shifts by whole reference cycles as the initial phase moves. On the committed tt fit, 32 initial phases alone left 6 to 7 of 16 bins of the phase at the PFD's release empty at N = 12 to 14 (development run on commit a111e86). The model cannot predict that phase anyway, because the calibration lasts about 1000 reference cycles and a ring 60 ppm off its fit moves it by a whole divided cycle. With both phases set, every bin of 250 ps holds 9 to 27 of the 288 starts of a fit.

Thirty-two phases put 125 ps between neighbouring release phases, where the proportional path moves the phase by 200 to 400 ps a cycle in the first cycles of acquisition. A sweep of 128 phases at the worst N and fit after the change (ss, N = 19, controller of commit 775440a, 340 s of CPU) found no start slower than the 32-phase sweep's worst of 1213 cycles, which both grids contain (initial and release phase 0.5). Its next slowest starts took 1211 and 1210 cycles, against 1210 and 1209 in the 32-phase sweep, so 32 phases come within a few cycles of the worst there.

### Results

The sweep was run with `scripts/cold_sweep.py --phases 32` on the fits below, with the controller of commit fa0cd3a (before the changes of the logic note's section on cold starts) and of commit 775440a (with them). The tt fit with wire 2 is the one that `signoff sim signoff/pll.toml model --corner tt` wrote at commit 775440a, and it was swept with that controller only. The ss and ff fits are the `parameters.json` of `signoff sim signoff/pll.toml model --corner ss -j 1` and `--corner ff -j 1` on commit fa0cd3a (circuits unchanged since), whose own closed runs repeated the cold-start figures of the table above (4.856, 4.852, 4.736 and 4.772 us). All figures are from the model fitted to schematics.

| Controller | Fit | Unlocked | Over 5 us | Worst start | Slowest that locked: cycles (N, initial phase, release phase) | Median, 90% | Acquisition, cycles | CPU of the sweep |
|---|---|---|---|---|---|---|---|---|
| fa0cd3a | tt (committed fit) | 0 | 0 | 4.836 us | 1209 (16, 0.188, 0.438) | 1183, 1193 | 109 to 162 | 715 s |
| fa0cd3a | ss | 1 | 10 | 10.000 us | 1298 (19, 0.344, 0.469) | 1195, 1235 | 95 to 238 | 715 s |
| fa0cd3a | ss, wire 2 | 8 | 8 | 10.000 us | 1248 (15, 0.281, 0.656) | 1190, 1214 | 105 to 191 | 734 s |
| fa0cd3a | ff | 0 | 0 | 4.784 us | 1196 (13, 0.188, 0.438) | 1175, 1184 | 98 to 145 | 672 s |
| fa0cd3a | ff, wire 2 | 0 | 0 | 4.844 us | 1211 (12, 0.344, 0.469) | 1178, 1188 | 105 to 161 | 613 s |
| 775440a | tt (committed fit) | 0 | 0 | 4.780 us | 1195 (17, 0.344, 0.469) | 1182, 1189 | 105 to 135 | 700 s |
| 775440a | ss | 0 | 0 | 4.852 us | 1213 (19, 0.500, 0.500) | 1188, 1198 | 102 to 144 | 750 s |
| 775440a | ss, wire 2 | 0 | 0 | 4.836 us | 1209 (20, 0.500, 0.500) | 1183, 1196 | 95 to 146 | 679 s |
| 775440a | ff | 0 | 0 | 4.760 us | 1190 (14, 0.031, 0.406) | 1177, 1183 | 107 to 134 | 766 s |
| 775440a | ff, wire 2 | 0 | 0 | 4.784 us | 1196 (12, 0.344, 0.469) | 1179, 1186 | 103 to 145 | 805 s |
| 775440a | tt, wire 2 | 0 | 0 | 4.788 us | 1197 (15, 0.500, 0.500) | 1183, 1191 | 110 to 137 | 698 s |
| cea15be | ss | 0 | 0 | 4.852 us | 1213 (19, 0.500, 0.500) | 1188, 1198 | 102 to 144 | 850 s |
| cea15be | ss, wire 2 | 0 | 0 | 4.804 us | 1201 (17, 0.500, 0.500) | 1183, 1191 | 94 to 138 | 893 s |

Commit cea15be starts acquisition between the counts of an end band as well (logic note, searches without trim and end bands). It was swept on the ss fits only (`--jobs 2`). At ss with wire 2 every start at N = 20 ends on band 31, and the worst there fell from 1209 to 1200 cycles. At ss 30 of the 32 starts at N = 20 count exactly 64 in band 31, which still starts at 512, but the division that the end count now runs moved their lock by -6 to +14 cycles (most by one). Every start at the other N took the same number of cycles as before. At ss with wire 2 the starts at N = 20 moved by -35 to +6 cycles.

Over 5 us counts the starts that missed the row, unlocked runs included. The lock window is the time from the last rise of the integral gain to its lock value to the declared lock, and it was 65 cycles in every start of every fit.

### What sets the worst case

Before the change the steps ahead of acquisition took 980 to 1001 cycles in every start (bias wait 26, band search 417 to 438, trim 536 to 538), and the lock window 65, so the 5 us row left acquisition about 185 cycles. Acquisition is what varies, and the traces show three causes, all set by the phase at which the PFD is released and the fine code's distance from its target at mid-scale.

- The integral path starts from the decision that the sampler made during the trim. When the first decision of acquisition differs, which is a matter of the phase, it counts as a sign change and the gain drops to 4 LSB at once.
- The PFD then pulls in a phase error of up to half a period, and while it does the sampler reports the sign of the phase, not of the frequency error. A release on the wrong side of the target gives one more sign change within about six cycles. In the slowest start that locked at ss (N = 19, 1298 cycles, initial phase 0.344 released at 0.469) both happened within the first six cycles, and the fine code then slewed 300 LSB to its target at 2 LSB a cycle, which took about 150 cycles.
- At ss the bands lie about 9.6% apart, so the ring at mid-scale can be 6% from its target once the count's quantisation of one in 64 is added (a tie of 3 counts at N = 15 keeps band 29, whose mid-scale is 6.0% fast). The proportional path cannot hold that at ss. The phase slips from the first cycle, leads beyond div's high time read as lags (DR-14), and the integral path settles in a slipping state about 4.6% fast, where the lock detector's count check refuses lock. Such a start never locks, and on the RTL of that sweep nothing ended it, because the relock watchdog was armed only by a DIVN write (it is armed at every start of acquisition since commit cde9ada, logic note). This happened in 1 of 288 starts at ss and 8 at ss with wire 2 (N = 15, 18 and 20), all with the ring fast at mid-scale.

The logic note's section on cold starts records the attempts that followed. The second, kept in commit 775440a, starts the fine code between the band search's last two counts and holds the accumulator for the first 8 cycles of acquisition. With it every start of every fit locked within 1213 cycles (4.852 us), and acquisition took 95 to 146 cycles where it had taken 95 to 238. At the start of acquisition the ring at rest lay within 2.5% of its target in every start (fit's frequency at the starting code against N f_ref), where mid-scale had put it up to 6.2% off at ss.

The worst start is now at ss with N = 19, released at half a period. The interpolated start lay 97 LSB above the target (2.4% fast), and the release put div 1.8 ns late, on the side opposite the frequency error. The hold pulled the lag down to 0.19 ns, but four steps of the wrong sign (32 LSB) still followed it before the first sign change, and the code then slewed about 150 LSB at 4 LSB a cycle before the six remaining halvings. That start's band search also took 441 cycles, the longest of the sweep, because the wait for the ratio handshake and the return of each count move with div's edges (band searches took 418 to 442 cycles over all starts).

The trims of the sweep set pump codes that the model bench's one phase a start did not reach, because a trim count can move by one with the phase. Over all 288 starts of each fit the bandwidth at the trimmed settings spans 9.54 to 11.02 MHz at tt (9.59 to 10.63 MHz with wire 2), 10.91 to 12.61 MHz at ss, 10.56 to 12.55 MHz at ss with wire 2, 9.91 to 10.93 MHz at ff and 9.47 to 10.92 MHz at ff with wire 2, with no peaking, the same with either controller. The ss end of 12.61 MHz lies 3% inside the 13 MHz row, where the model bench's closed runs gave 12.13 MHz.

### The model bench's rows with the change

The model bench's own closed runs, one phase a start, were run again with the controller of commit 775440a. At tt they come from `signoff sim signoff/pll.toml model --corner tt -j 1` (whole bench, both wire loads, 435 and 431 s of CPU). At ss and ff they come from `scripts/model_bench.py --parameters` on the fits of the sweep, which the whole bench made on the same circuits at commit fa0cd3a. The whole bench was then run at ss and ff too (`signoff sim signoff/pll.toml model --corner ss -j 2` and `--corner ff -j 1`, with the RTL and circuits of commit 775440a), and every figure below came out the same to the digits shown, with every row of the model met (the stretch row of 0.5 us missed, as before) and jitter of 3.07, 2.99, 2.60 and 2.70 ps, at 408, 413, 353 and 415 s of CPU. The rows before the change are the whole bench's own runs at commit fa0cd3a for ss and ff, and the table of the closed runs above for tt.

| Figure (row) | tt | tt, wire 2 | ss | ss, wire 2 | ff | ff, wire 2 |
|---|---|---|---|---|---|---|
| cold_start_us (5 us) | 4.764 | 4.772 | 4.816 | 4.796 | 4.740 | 4.740 |
| Before the change | 4.752 | 4.808 | 4.856 | 4.852 | 4.736 | 4.772 |
| relock_us (1 us) | 0.968 | 0.980 | 0.892 | 0.972 | 0.956 | 0.984 |
| Before the change | 0.968 | 0.980 | 0.892 | 0.972 | 0.956 | 0.984 |
| bandwidth_mhz (7 to 13 MHz) | 9.54 to 11.02 | 9.60 to 10.59 | 10.72 to 11.79 | 10.39 to 12.35 | 9.91 to 10.44 | 9.91 to 10.89 |
| Before the change | 9.54 to 11.02 | 9.58 to 10.59 | 10.72 to 12.13 | 10.39 to 11.93 | 9.91 to 10.44 | 9.91 to 10.89 |
| peaking_db (1.5 dB) | 0 | 0 | 0 | 0 | 0 | 0 |
| cpu_s of the closed runs | | | 49.0 | 46.3 | 45.5 | 44.6 |

The whole bench was run again at ss with the controller of commit cea15be, which interpolates at the end bands (`signoff sim signoff/pll.toml model --corner ss -j 2`, 434 and 445 s of CPU). Every row of the model was met, the stretch row aside, and every figure above came out the same except cold_start_us at ss with wire 2, 4.768 us against 4.796 us, both at N = 20, whose search ends on band 31 on that fit. Jitter was 3.07 and 2.99 ps again. tt and ff were not run again with that controller.

The relocks do not pass through the changed steps and did not move. The bandwidth's ends at ss moved because the trims of these runs fell on other counts, and both stay within the range that the sweep's trims span (above).

### Cost

A start costs about 2.1 to 2.8 s of CPU, nearly all of it in the plant's Python, so a fit's 288 starts cost 613 to 805 s and the sweep of five fits about 62 CPU minutes, about 21 minutes on three cores. The fits of `make cold-fits` cost 431 to 532 s of CPU a corner and wire load, with the model bench's own closed runs and jitter estimate. All CPU times were taken on the shared machine while other runs were going on.

## Jitter

The jitter rows (jitter and jitter_2x) read `jitter_ps`, the integrated jitter from 1 to 125 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so no simulated waveform carries random jitter, and this figure is an estimate. The ring's sensitivity to charge comes from kicks in a transient on transistors, the devices' noise from `.noise` at the ring's bias points, and the model's sampled loop shapes every source. The sampler and modulator dither comes from the model's own locked run. That run is noiseless, so the dither is a deterministic limit cycle and is reported as dither, never as random jitter. The kit's model cards set no noise parameters, so every device noise figure here comes from BSIM-CMG's default noise model.

The model bench runs the estimate after the fit, at the same corner and wire load. The code is in `model/isf.py` (kicks), `model/phase_noise.py` (device noise and its combination with the ISF) and `model/noise.py` (the loop's sources, the dither and the cases).

### Ring

The ring runs at fixed codes, at the fit's target for N = 20 (near 5 GHz) and for N = 12 (near 3 GHz), with vctl at vcm through 100 Ohm. out is loaded by the output buffer's first stage and a 1.2 fF capacitor for the two inverters behind it. The whole buffer would cost 60% more CPU and differs only behind that stage. After a warm-up of 3 ns and two periods, one transient takes 40 triangular charge kicks, four time steps wide, in ten groups. A group kicks a, out, c and vring in turn, a period apart and so at one phase of the cycle, and each group starts a tenth of a period later in the cycle than the one before. Every node's ISF is therefore sampled at the same ten phases, at which the device noise is taken (below). The kick charge is 3 aC per fin that drives out (0.102 fC on the first-cut ring, 0.51 fC on the 32-band ring). The run is repeated once with a rescaled charge if the largest shift lies outside 0.1 to 1.5% of a period. The step is a 200th of a period, with trap integration.

Every mid-swing crossing of a, out and c, rising and falling, from 2.4 ns on, enters one least-squares fit. A crossing counts once the node has passed 20% of its swing beyond mid-swing. Each kind of crossing has its own offset, all share the period and a smooth drift (quadratic and cubic in time, and decays of 0.3, 0.6 and 1.2 ns for the warm-up), and each kick adds its shift to every crossing more than 0.75 periods after it. Crossings inside that window are left out, and the run fails if the fit's residual exceeds 5% of the largest shift. The ISF of node n at the kick's phase θ, counted from the rising edge of out, is

```
h_n(θ) = -2π Δt / (T q)        rad/C, positive where charge into the node advances the ring
```

where Δt is the shift of the edges that the kick q leaves and T the period.

`.noise` then runs at 10 bias points over one undisturbed cycle before the first kick, at the mean phase of each group of kicks, with a, out, c and vring held at their voltages from the transient and every other node free. For each device it gives the noise current into each held node, through a current-sensing source, at 1 MHz for the flicker part and at the carrier for the thermal part. One more analysis reads the current into all four held nodes together, which gives the sign with which a device's current enters each node (a PMOS of the ring takes its noise out of vring and puts it into its drain). With i_n the amplitude of a device's noise current into node n and s_n its sign, the free-running phase noise is Hajimiri's combination of the effective ISF, its mean square against thermal noise and its mean against flicker noise:

```
S_φ(f) = [ Σ_d mean_θ (Σ_n s_n h_n i_n,thermal)² + Σ_d (mean_θ Σ_n s_n h_n i_n,flicker)² (1 MHz / f)^γ ] / (2π f)²
L(f)   = S_φ(f) / 2
```

γ follows from the flicker parts at 1 MHz and at the carrier, and is 1.00 with the default noise parameters.

### Loop sources

| Source | Where it acts | How it is found |
|---|---|---|
| Ring | ring phase, shaped by 1 - T | from its ISF and device noise, above |
| Loop resistor | vctl, shaped by 1 - T | 4kT/R at the corner's temperature into the fitted R and C2, through the header pole and Kv = (Kv/f) f0 |
| Pump and bias | vctl, shaped by 1 - T | `benches/model/pump_noise.sp`: the bias and pump with vctl held at vcm, read as the noise current into vctl with the pump idle (vcm's noise through R, present at all times) and with up and dn both on at codes 4 to 63 (the reset pulse of every cycle). What the pump adds while on is weighted by its on time of 50 ps a cycle, by the duty for the thermal part and by its square for the flicker part, at the current that gives the case's G |
| Divider and PFD | reference phase, shaped by T | an upper estimate, not a simulation: kT/C of 0.3 fF on each of 12 switching nodes from the ring's output to the PFD's flop, over the slope of a 25 ps edge at the corner's supply, white from one divided edge to the next |
| Reference | reference phase, shaped by T | -150 dBc/Hz at every offset |
| Dither | output | the model's locked run at the case's N and G, with the integral path at its lock gain of 1/16 LSB: 300 cycles to settle, then the rms of the phase error from 1 to 125 MHz over 1024 cycles (Hann-windowed periodogram) |

The on time of 50 ps covers the PFD's reset pulse (23.7 ps at ff to 43.5 ps at ss, PFD and sampler note) and the few ps of the limit cycle. T is the model's jitter transfer (Sampled-loop transfer, above) with H(z) scaled to the case's G, since H is proportional to Icp Kv/f. Each source's output timing PSD, its phase noise divided by (2π N f_ref)², is integrated from 1 to 125 MHz, and the sources add in RSS.

The estimate runs four cases: N = 12 and 20, each with G set so that the bandwidth is 7 MHz and 13 MHz, the ends of the window that the trim can leave (G = 0.159 and 0.271 at tt). `jitter_ps` is the largest total of the four, and each source's share in that case is printed beside it. The log lists the kick runs and the whole table. If no band reaches one of the two ratios, that ratio cannot be estimated, so `jitter_ps` is left out (the row then reads no value) and the other ratio's figures are printed with a note.

### Results

Every figure below is an estimate from schematics and the model, with BSIM-CMG's default noise parameters, in ps rms from 1 to 125 MHz. The model bench runs are `signoff sim signoff/pll.toml model --corner CORNER` on commit d7e886e, with the circuits of main. The development runs used the same code by hand (`python -m model.fit` and `python -m model.noise`). At ss the fit stops on both rings (below), so the ss runs bypassed its check that the fine codes move the period in order. The 32-band ring is the DCO of commit f352c3e in a scratch netlist with the other cells of main, and has not landed. The CPU of the development runs was measured while another run shared the machine.

| Run | Ring | Worst case | Ring | Loop resistor | Pump and bias | Divider and PFD | Reference | Dither | jitter_ps | CPU of the estimate |
|---|---|---|---|---|---|---|---|---|---|---|
| model bench, tt | first cut | N = 20, 7 MHz | 1.92 | 0.88 | 2.35 | 0.13 | 0.09 | 0.96 | 3.31 | 145 s |
| model bench, tt, wire 2 | first cut | N = 20, 7 MHz | 1.89 | 0.88 | 2.36 | 0.13 | 0.09 | 1.42 | 3.46 | 132 s |
| model bench, ff | first cut | N = 20, 7 MHz | 1.23 | 1.01 | 2.45 | 0.11 | 0.09 | 1.27 | not printed, 3.19 at N = 20 | 80 s |
| model bench, ff, wire 2 | first cut | N = 20, 7 MHz | 1.22 | 1.01 | 2.45 | 0.11 | 0.09 | 1.40 | not printed, 3.23 at N = 20 | 77 s |
| development, ss | first cut | N = 20, 7 MHz | 3.18 | 0.63 | 1.86 | 0.15 | 0.09 | 1.42 | 4.00 | 161 s |
| development, tt | 32 bands | N = 20, 7 MHz | 0.98 | 0.84 | 2.26 | 0.13 | 0.09 | 1.36 | 2.94 | 153 s |
| development, ss | 32 bands | N = 20, 7 MHz | 1.86 | 0.67 | 1.99 | 0.15 | 0.09 | 1.01 | 2.98 | 179 s |
| development, ff | 32 bands | N = 20, 7 MHz | 0.64 | 0.87 | 2.13 | 0.11 | 0.09 | 1.02 | 2.60 | 156 s |

At ff the first-cut ring reaches no band at 3 GHz, so N = 12 cannot be estimated there and `jitter_ps` is not printed. The table gives N = 20 alone.

The four cases of the model bench run at tt:

| Case | Ring | Loop resistor | Pump and bias | Divider and PFD | Reference | Dither | Total |
|---|---|---|---|---|---|---|---|
| N = 12, 7 MHz | 1.67 | 0.89 | 2.39 | 0.13 | 0.09 | 1.22 | 3.29 |
| N = 12, 13 MHz | 1.33 | 0.70 | 1.89 | 0.18 | 0.12 | 0.77 | 2.54 |
| N = 20, 7 MHz | 1.92 | 0.88 | 2.35 | 0.13 | 0.09 | 0.96 | 3.31 |
| N = 20, 13 MHz | 1.53 | 0.69 | 1.86 | 0.18 | 0.12 | 0.84 | 2.66 |

The ring's free-running phase noise, at the same runs:

| Run | Ring | L(1 MHz) near 5 GHz | L(1 MHz) near 3 GHz | Flicker corner near 5 GHz | Power near 5 GHz |
|---|---|---|---|---|---|
| model bench, tt | first cut | -80.6 dBc/Hz | -86.1 dBc/Hz | 0.18 MHz | 116.6 uW |
| model bench, tt, wire 2 | first cut | -80.7 dBc/Hz | -86.1 dBc/Hz | 0.19 MHz | 116.9 uW |
| model bench, ff | first cut | -84.0 dBc/Hz | | 0.35 MHz | 199.2 uW |
| development, ss | first cut | -76.7 dBc/Hz | -82.7 dBc/Hz | 0.08 MHz | 70.6 uW |
| development, tt | 32 bands | -86.4 dBc/Hz | -91.5 dBc/Hz | 0.24 MHz | 466.8 uW |
| development, ss | 32 bands | -81.4 dBc/Hz | -88.1 dBc/Hz | 0.07 MHz | 279.0 uW |
| development, ff | 32 bands | -89.2 dBc/Hz | -94.2 dBc/Hz | 0.58 MHz | 789.9 uW |

The power is that of the DCO's supply at the kick run's codes, with the code drivers. `doc/phase_noise_by_source.png` plots the model bench run at tt by source at the output (generated by `scripts/plot_noise.py` from the run's `jitter.json`).

Against the budget at ss and 7 MHz (3.85 ps in all):

| Source | Budget | First cut, ss | 32 bands, ss |
|---|---|---|---|
| Ring | 3.37 | 3.18 | 1.86 |
| Loop resistor | 1.3 | 0.63 | 0.67 |
| Sampler and modulator dither | 1.1 | 1.42 | 1.01 |
| Pump and bias | 0.5 | 1.86 | 1.99 |
| Divider and PFD | 0.5 | 0.15 (upper estimate) | 0.15 (upper estimate) |
| Reference | 0.1 | 0.09 | 0.09 |
| Total | 3.85 | 4.00 | 2.98 |

Pump and bias exceed their share in every run, by 3.7 to 4.9 times. Nearly all of it is vcm's noise, 36 nV/√Hz at 1 MHz at tt, which reaches vctl through R as the resistor's own noise does, at about 7 times its power. The bias core gives 72% of it (nmn_core_a 27%, nmp_core_a 23%, nmp_core_b 22%), its degeneration resistor 12% and the vcm reference 14% (nmp_ref and nmn_ref_sink). The pump's own noise during its on time adds about 2%. This is open, in the bias block. The dither exceeds its share of 1.1 ps in five of the eight runs, by up to 1.42 ps (N = 20, 7 MHz).

### Checks of the method

| Check | Run | Result |
|---|---|---|
| Kick size | first cut, tt, N = 20, kicks of 0.102, 0.204 and 0.408 fC (development runs, code of commit 5a9bc06) | thermal coefficient 5.81, 5.82 and 5.99e5 rad²/s²/Hz, flicker 1.07, 1.11 and 1.14e5. The smallest was kept |
| ISF resolution | the same ring, every second kick (10 phases) and every fourth (5) against all 20 (development run before commit 348e32c) | thermal 3.6% and 14% low, flicker 8.7% and 29% low |
| Bias points | the same run, 10 points against 20 | thermal 0.9% lower, flicker 1.4% higher |
| Kicks grouped at the bias points' phases | the estimate alone (`python -m model.noise`) on commit fcc493c, on the fits of the model bench runs of commit c504025 at tt, ss and ff with wire 1, against those runs' own estimates with 20 kick phases a node | ring at N = 12: thermal -4.1, +0.9 and -1.2%, flicker +6.3, +2.9 and +2.1%; ring at N = 20: thermal +2.5, -2.6 and -2.4%, flicker -3.0, -10.1 and +2.8%; jitter_ps 1.821 to 1.827, 2.427 to 2.404 and 1.505 to 1.502 ps |
| Frequency of the thermal part | the same run, thermal noise read at the carrier and at 1 MHz | 5.70e5 against 5.33e5 rad²/s²/Hz. The carrier is used, because the ISF's harmonics take the noise near the carrier's harmonics |
| Mean ISF of vring | model bench run at tt, N = 20 | 3.19e13 rad/C from the kicks, 3.01e13 from 2π Kv / gm with the header's gm over the cycle from the same noise runs |
| Loop resistor | pump noise run at tt | 1.609e-24 A²/Hz into the held vctl, against 4kT/R = 1.647e-24 for the netlist's 10 kOhm at 25 °C. vcm's output resistance takes the difference |
| Thermal floor | model bench run at tt, N = 20 | the thermal part alone gives -81.3 dBc/Hz at 1 MHz, against about -82 dBc/Hz for 7.33 kT/P (f0/Δf)² at 0.12 mW (DR-24) |

### Left out

- Noise that modulates a capacitance is not in the frozen bias points. The band switches, their bleed resistors and the fine bank's code drivers reach the ring only through capacitors, and only their current at the carrier is in the thermal part.
- The sampler's own noise, which would randomise decisions near lock, is left out. The dither is the noiseless limit cycle.
- The output buffer after the feedback tap adds jitter that the loop does not see, and is left out. By the same kT/C rule over six stages it is about 0.3 ps an edge, of which 5% of the power falls from 1 to 125 MHz, so about 0.07 ps.
- In the kick run vctl is driven through 100 Ohm, not through R and C2, so the header's gate does not follow vring.
- The crossings of the specification's ranges were not run.

### Figures and commands

| Figure | Meaning |
|---|---|
| jitter_ps | Largest total of the four cases, left out where a ratio lies outside the ring's range |
| jitter_worst_n, jitter_worst_bandwidth_mhz | The case it comes from |
| jitter_ring_ps, jitter_resistor_ps, jitter_pump_bias_ps, jitter_divider_pfd_ps, jitter_reference_ps, jitter_dither_ps | Each source in that case |
| jitter_n12_bw7_ps, jitter_n12_bw13_ps, jitter_n20_bw7_ps, jitter_n20_bw13_ps | Total of each case |
| ring_pn_1mhz_n12_dbc, ring_pn_1mhz_n20_dbc | The ring's free-running L at 1 MHz |
| ring_flicker_corner_n12_mhz, ring_flicker_corner_n20_mhz | Offset where its flicker and thermal parts are equal |
| ring_power_n12_uw, ring_power_n20_uw | Power of the DCO's supply in the kick run |
| jitter_cpu_s | CPU of the estimate, its ngspice runs included |

| Command | What it does |
|---|---|
| `signoff sim signoff/pll.toml model --corner tt` | The fit and the estimate at tt, both wire loads |
| `SIGNOFF_NETLIST=cells.spice .venv/bin/python -m model.noise DIR/parameters.json --corner tt --out DIR` | The estimate alone from a fit, writes DIR/jitter.json |
| `.venv/bin/python scripts/plot_noise.py DIR/jitter.json doc/phase_noise_by_source.png --run "RUN"` | The plot, titled with the run that made it |

### Cost

The estimate costs 145 s of CPU at tt and 132 s with wire 2 in the model bench runs above, and 77 to 80 s at ff, where N = 20 runs alone. At tt the kick runs took about 50 s (N = 12) and 60 s (N = 20), about 20,000 time points each, the 50 noise analyses of each ring about 12 s, the pump noise run 3 s and the model's four cases 11 s, most of it in the dither runs. The whole model bench then cost 360 s at tt and 374 s with wire 2. With the kicks grouped (commit fe3f1a7) the estimate took 73 to 82 s of CPU at tt, ss, ff and ss with wire 2, against 124 to 138 s before (Cost, below). Each kick run now holds 40 kicks, 12 ns of the ring at N = 20 and 18 ns at N = 12, against 20 and 32 ns.

### Failures met

- The first kick runs read each shift against a line through the warm-up's edges, and every kick came out 8 fs a period late, because the period was still settling. The shifts now come from one fit of all crossings with a drift.
- On the 32-band ring at ss the period was still 0.5 ps off its final value 1.4 ns after the start, which a polynomial drift could not follow. The fit read the settling as kick shifts, rescaled the kick to 0.003 fC and still missed the crossings by 217 fs. The warm-up is 3 ns, the drift has decays, a residual over 5% of the largest shift fails the run, and the kick is rescaled at most fivefold.
- A 1 fC kick on out at ss put a second mid-swing crossing on a slow edge, and the fit read a shift of 86 periods. Crossings now count only past 20% of the swing beyond mid-swing, and the kick is 3 aC per fin.
- `noise` without a summary count gives no device's share, and `write` after it took the integrated plot. The deck writes plot noise1 and destroys the plots after each spectrum.
- The operating point at a held bias point needs gmin stepping, because the varactors' internal nodes make the matrix singular. Source stepping alone was four times faster at tt, but at ff it found no point and fell back to a transient operating point of about 30 s an analysis, which failed. gmin stepping now starts at once.
- Once the trim refused a difference of counts below 1/64 of their sum (design review R-4), the planted fault with C2 at 150 pF no longer gave a figure. vctl then barely moves during the forced windows, every calibration failed, and the bench stopped with "no run reached the end of its trim", which signoff counts as an error, not as a caught fault (clean-clone CI check of commit 2f4d9b3). A set of runs in which every calibration failed now reports no closed loop: bandwidth_mhz = 0 and no peaking_db, so that both rows fail. The jitter estimate then stopped the bench too, because no G gives a 7 MHz loop with that C2, so a loop with no estimate now leaves jitter_ps unprinted and only its row fails. With the fault applied, `signoff sim signoff/pll.toml model --corner tt` on commit aea53f1 gave bandwidth 0 MHz, cold start 10 us and relock 2 us (the limits of runs that never lock), and no peaking or jitter, at both wire loads.
- At ff with wire 2 the kick run at N = 12 stopped at its operating point (gmin and source stepping failed, the varactors' inner nodes singular), which stopped the whole model bench there (clean-clone CI check of commit 1f52750, and `signoff sim` at commit 6bb9fc1). The kick deck now puts a 10 GOhm shunt on every node (`.options rshunt=1e10`), and the failing deck then ran in 58 s of CPU.
- Once the estimate needed N = 12, the model bench stopped at ff with "no band reaches 3.000 GHz". The ratio is now named and `jitter_ps` left out.
- With the kicks grouped at their own phases, the noise run at N = 12 at ff put one bias point's operating point at en = -8.5 V with the header's stack near -5.6 kV (gmin stepping ended there, with a singular thermal node of a varactor on the way), and that point's noise came out 1e11 times the others', which gave jitter_ps = 80273 ps (`signoff sim signoff/pll.toml model --corner ff --at wire=1` on commit 47fe0a4). The old bias points had missed that state. The noise deck now sets `.nodeset v(en)={vdd}`, which gave the physical point there and the old points' noise within 4e-5, and a bias point whose white noise lies more than a hundredfold from the cycle's median fails the run.
- At ss the model fit stops on both rings: the fine bank's share at code 512 lies below that at 511, by 0.09% of the span on the first cut and 0.19% on the 32-band ring, so its codes do not move the period in order. The 32-band ring's own oscillator bench reads a positive smallest carry at ss, so the fit's reading was not looked into here. Open.

## Plant interface

`model.plant.Plant(parameters, ratio, seed=0, pfd_falling=False)` holds the analog core at one corner. `seed` sets the divider's starting phase, and `pfd_falling` delays a change of pfd_en to the falling edge of ref, as the controller launches it. `cycle(controls)` is called once at every reference rising edge with the logic's outputs as they hold after that edge.

| Control | Meaning in the plant |
|---|---|
| bias_en | Bias on. The pump and the ring work once it has been on for the fitted settling time |
| osc_en | Ring running. While low, the divider holds its state and div its level |
| pfd_en | PFD enabled. Low holds both flops clear |
| cp_en | Pump enabled |
| force_up, force_dn | Pump forced for the whole period (up sinks from vctl) |
| band, fine | Codes, higher is faster |
| icp | Pump code |
| m, a | Divider setting, taken at the next terminal count |

| Result | Meaning |
|---|---|
| early | Sampler decision at this edge: div's level at the edge plus the sampler's offset |
| div_edges | (seconds after this edge, level) of div's transitions within the period that follows |
| phase_error_s | Divided rising edge nearest this edge less the edge, positive when div lags; NaN with no divided edge within half a period |
| frequency_hz | Ring frequency, mean over the period |
| vctl | Control voltage, mean over the period |

`Plant.preset(vctl, phase_error_s, band, fine)` places the loop at a start, with the bias settled.

## Using it

| Command | What it does |
|---|---|
| `signoff sim signoff/pll.toml model --corner tt -j 1` | Runs the block benches, the fit and the closed runs at tt, at both wire loads one after the other, and prints the figures below |
| `.venv/bin/python scripts/model_bench.py --parameters DIR/parameters.json` | The model's figures and the closed runs on an earlier fit, without ngspice |
| `SIGNOFF_NETLIST=cells.spice .venv/bin/python -m model.fit --corner tt --out DIR` | The fit alone, with a netlist of bias, cp, dco, outbuf and bbpd; writes DIR/parameters.json |
| `.venv/bin/python -m model.run DIR/parameters.json` | The model run from the loop bench's start, cycle by cycle, and a sweep of the start gain, the preset offset and G |

From Python, `model.fit.fit(header, netlist, folder, corner, step=2e-12, target_hz=5e9)` returns the parameters (with `gain`, the operating fit of one run at target_hz that the loop bench takes, loop bench note), and `model.blocks.target_codes(parameters, ratio)` and `model.blocks.pump_code_for(parameters, band, gain)` choose the codes of a run. `model.compare.agreement_pct(parameters, start, transistor_errors)` gives the agreement in %, where start names ratio, band, icp, fine (or fine_offset from the model's target), vctl and ki_start, and transistor_errors are the run's phase errors in s from its first cycle, at least 25 of them. `model.compare.read_cycles(path)` reads them from the loop bench's cycles.csv.

| Figure | Meaning |
|---|---|
| vcm_v, bias_settle_ns, r_loop_kohm, c2_ff, ripple_pole_mhz, header_tau_ps | Bias and loop filter as fitted |
| sampler_after_lag_ps, sampler_after_lead_ps | Sampler switching skews, div behind ref at the pins |
| f_band0_fine0_ghz, f_top_fine1023_ghz | Range of the fitted ring at vctl rest |
| dco_check_worst_pct | Largest frequency miss of the fit at the four check points |
| band_5ghz, fine_5ghz | Band whose mid-scale lies nearest 5 GHz, and the fine code that gives 5 GHz there |
| fine_lsb_5ghz_pct, fine_step_min_5ghz_pct | Mean and smallest fine step over the 32 codes around it |
| kvf_5ghz_per_v, kvf_min_per_v, kvf_max_per_v | Kv/f in that band and over the three measured bands |
| icp21_up_ua, icp21_down_ua, icp21_mismatch_pct, g_icp21_5ghz | Pump at code 21 and its G in the 5 GHz band |
| icp_g021_5ghz, g_g021_5ghz, bandwidth_g021_mhz, peaking_g021_db | The code that an exact trim would choose for G = 0.21, and the model's bandwidth and peaking there |
| model_locked, model_settle_ns, model_final_error_ps, model_icp | The model run from the loop bench's start, judged by the loop bench's lock test |
| cold_start_us, relock_us, bandwidth_mhz, peaking_db and the figures beside them | The closed runs with the controller (above) |
| runs, cpu_s | ngspice runs, and the CPU time of the bench with them and with the simulator |

## Cost

Most of the bench's CPU goes to ngspice. The DCO's two walks are transients of the ring at a 2 ps step, about 500 time points and 1.4 s of CPU a simulated ns, and their cost is set by their length. The kick runs step at a 200th of the ring's period. Every operating point of the pump deck and of the ring's noise deck needs gmin stepping, about 1100 iterations, because Newton's first iterates from the initial guess reach NaN (BSIM-CMG through OSDI has no voltage limiting). A DC sweep that moves a code or force input fails the same way at each of its points, while a DC sweep of the held vctl goes from one point to the next in a few iterations. The closed runs take 15 to 25 s, the model's own evaluation about a second.

The bench was made cheaper where it measured more than its figures need, and every figure is still printed.

| Part | Before | After |
|---|---|---|
| Pump DC | 69 operating points: idle, up and down at 17 codes and at vcm ± 80 mV at three codes | 35 analyses: the idle current once, from a sweep of vctl over vcm and vcm ± 80 mV, because no code moves it; the three slope codes by the same sweep up and down; the other 14 codes at one operating point each way |
| Operating band run | six measured cycles at every point, 96 ns at tt | four cycles at every fine code after the same settling as before, which come within 0.1 LSB of six (by refitting the edges of the runs before); six at fine 0, 1023, the first code after 1023 and the vctl points, whose readings drift more. 81 ns at tt |
| Kick runs | 80 kicks, each node at 20 phases, the ISF interpolated to ten bias points; 20 ns (N = 20) and 32 ns (N = 12) | 40 kicks in ten groups at the ten bias points' phases (Jitter); 12 and 18 ns |

The two walks keep their points, so the band bank, the fine bank with a knot on each side of every unit boundary, Kv/f in three bands, the header's delay and the four check points are all measured as before. The scout and the band run are unchanged: the scout sizes the band run's windows, and the band run's readings move with the ring's phase at each band change (Design failures), so a shorter window anywhere in it moves the band fit by up to 100 ppm. Both N of the kick runs stay, because the jitter row covers N = 12 and 20, whose rings lie in different bands.

CPU of the bench, as it printed it (`signoff sim signoff/pll.toml model --corner C --at wire=W`; before on commit c504025, at tt with seven runs sharing the eight cores, elsewhere with two of these runs and other workers' runs; after on commit fe3f1a7, two at a time beside other workers' runs, so the CPU times carry about 10% of load):

| Corner, wire | cpu_s before | cpu_s after | Fit before, after | Jitter estimate before, after |
|---|---|---|---|---|
| tt, 1 | 494.6 s | 343.7 s | 344.4, 243.1 s | 129.3, 78.8 s |
| ss, 1 | 484.0 s | 354.0 s | 339.1, 260.7 s | 124.4, 72.9 s |
| ff, 1 | 489.9 s | 366.1 s | 339.2, 261.3 s | 128.7, 82.0 s |
| ss, 2 | 504.9 s | 377.6 s | 346.4, 280.0 s | 138.0, 78.0 s |

That is 25 to 31% less. What remains is set by the two walks (154 ns of the ring at tt, about 215 s), the pump's 35 analyses (about 28 s) and the kick and noise runs (about 70 s). Fewer knots or a longer step in the operating band would take the fit's accuracy with them, so neither was done.

### Parameters and figures before and after

The same runs compared, parameters.json against parameters.json:

| Parameter | tt | ss | ff | ss, wire 2 |
|---|---|---|---|---|
| vcm, bias settling, R, C2, sampler offsets | identical | identical | identical | identical |
| Pump current, largest change | 6e-5 | 3e-5 | 1e-4 | 3e-5 |
| Pump's change with vctl, largest change | 0.0001 per V | 0.0003 per V | 0.0001 per V | 0.0003 per V |
| Operating band's period at any fine code | 0.11 LSB | 0.19 LSB | 0.09 LSB | 0.24 LSB |
| Operating band's step at any fine code | 0.16 LSB | 0.17 LSB | 0.08 LSB | 0.19 LSB |
| Every other band's period | 20 ppm | 29 ppm | 19 ppm | 37 ppm |
| Kv/f in any band | 0.02% | 0.21% | 0.01% | 0.21% |
| Ring's curve against vctl | 0.04% | 0.54% | 0.01% | 0.50% |
| Header delay | 6.42 to 4.97 ps | 0 to 0.88 ps | 1.72 to 1.44 ps | 0 to 1.18 ps |
| Fine code for 5 GHz | 656.50 to 656.48 | 384.36 to 384.33 | 541.41 to 541.39 | 525.62 to 525.53 |

The other bands move only through the operating band's part in the span's fit. The header delay's four readings scatter by about ±10 ps, so its change lies inside its resolution. Kv/f and the curve at ss come from the same vctl steps as before, read after a shorter walk.

Every printed figure that moved by more than 0.05%:

| Figure | tt | ss | ff | ss, wire 2 |
|---|---|---|---|---|
| cold_start_us | 4.776, same | 4.796, same | 4.740 to 4.736 | 4.800 to 4.796 |
| relock_us | 1.012, same | 1.044 to 1.064 | 1.000, same | 1.032 to 1.036 |
| bandwidth_mhz | 9.444 to 10.701, now 9.446 to 10.703 | 10.568 to 11.393, now 10.542 to 11.369 | 9.994 to 10.735, within 0.01% | 10.679 to 11.427, now 10.653 to 11.402 |
| peaking_db | 0, same | 0, same | 0, same | 0, same |
| jitter_ps | 1.821 to 1.826 | 2.427 to 2.399 | 1.505 to 1.627 | 2.266 to 2.317 |
| jitter_ring_ps | 1.009 to 1.019 | 2.011 to 1.984 | 0.691 to 0.684 | 1.879 to 1.871 |
| jitter_dither_ps | 0.973 to 0.971 | 0.948 to 0.935 | 0.743 to 0.972 | 0.801 to 0.953 |
| ring_pn_1mhz_n12_dbc, _n20_dbc | -91.40 to -91.47, -86.10 to -86.03 | -87.99 to -87.94, -80.73 to -80.87 | -94.07, same; -88.85 to -88.89 | -88.00 to -87.95, -81.29 to -81.36 |
| ring_flicker_corner_n12_mhz, _n20_mhz | +10.9%, -5.3% | +1.8%, -7.5% | +3.5%, +5.4% | -2.7%, -13.0% |
| kvf_5ghz_per_v, g_icp21_5ghz, g_g021_5ghz, bandwidth_g021_mhz | within 0.03% | -0.21 to -0.25% | within 0.01% | -0.21 to -0.24% |
| fine_step_min_5ghz_pct | +0.2% | -8.2% | -5.1% | +4.9% |
| dco_check_worst_pct | 0.4795 to 0.4796 | 0.299 to 0.301 | 0.4358 to 0.4357 | 0.260 to 0.259 |
| model_settle_ns, model_final_error_ps, model_icp | 100, same; 0.23 to 0.17 ps; 21, same | 92, same; -0.23 to -0.22 ps; 24, same | 104, same; -0.06 to -0.12 ps; 22, same | 88 to 84; 1.06 to 0.71 ps; 23 to 24 |

The tolerance that this change was held to is: parameters as in the first table, cold starts within one reference cycle, relocks within 5 cycles, bandwidth and G within 0.3%, the rings' phase noise within 0.2 dB, and jitter_ps within 9%. The relock at ss moved with the fine bank alone: with the old fine bank in the new parameters it comes out at 1.044 us again (`scripts/model_bench.py --parameters`). Its target, 384.3, lies on the carry from 383 to 384, whose step (fine_step_min_5ghz_pct) moved by 0.11 LSB. jitter_dither_ps is the model's noiseless limit cycle, which follows the fraction of the target code, and it took the largest change of jitter_ps (ff, +8.1%). The ring's thermal and flicker coefficients moved by up to 4% and 10% through the kicks' new phases alone, and jitter_ps by under 1% (Checks of the method).

The dither's dependence on the target's fraction was checked on the ff fit of commit c504025 by moving every period of its operating band by a few ppm and running the estimate's dither case alone (N = 20, the G that gives 7 MHz):

| Operating band's periods | -40 ppm | -20 ppm | as fitted | +20 ppm | +40 ppm |
|---|---|---|---|---|---|
| Fine code for 5 GHz | 541.289 | 541.348 | 541.406 | 541.465 | 541.524 |
| jitter_dither_ps | 0.798 | 0.954 | 0.743 | 0.808 | 0.844 |

So a tenth of an LSB in the fit moves the dither by up to 28%, as much as this change did.

## Not done yet

- Each closed-loop start of the model bench uses one divider phase (seed 1 + N, or PLL_SEED + N when that variable is set). Cold starts over 32 phases at every N are run outside CI by `make cold-sweep` (above). Relocks are not swept over phases.
- tt and ff were run through signoff at both wire loads. The bench fails at ss on the sampler, so no closed-loop figure exists there, and the trim's target (logic note) has not been checked at ss.
- The ring's frequency against vctl is measured only to ±80 mV, and the plant holds it at the ends. The proportional path's reach above vcm, which decides whether a ratio step up slips, therefore rests on that hold.
- jitter_ps has not been run through signoff on the 32-band DCO. Development runs of the estimate on that ring gave 2.94 ps at tt, 2.98 ps at ss and 2.60 ps at ff (see Jitter).
- The agreement with the transistor loop has been computed only against a trajectory read off a plot (see above).
- The band bank misses the two check bands by up to 0.7% in frequency, so a band that the fit did not measure can be off by about a tenth of a band step. Only the band nearest 5 GHz is measured closely.
- The header's delay scatters by about ±10 ps between the four vctl steps, which is its resolution here. The fitted value is the mean.

## Fault check by hand

`tests/faults/ripple_cap_pf.patch` enters C2 in pF, and its [[fault]] entry holds it to the bandwidth row, which signoff reruns at every corner (about 5 minutes of CPU at tt and at ff, and a stop in the fit at ss). Run by hand on copies of commit 0204034 with `signoff sim signoff/pll.toml model --corner tt --at wire=1 -j 1`:

| Copy | C2 read by the fit | Pump codes set by the trim | bandwidth_mhz | peaking_db | cpu_s |
|---|---|---|---|---|---|
| Clean | 153.8 fF | 22, 23 | 9.37 to 9.86, met | 0, met | 291.3 |
| With the patch | 150.0 pF | 63 | 2.34 to 2.36, missed | 23.3, missed | 322.7 |

With C2 a thousand times larger the forced pump moves vctl by almost nothing within the trim's window, so the trim reads a tiny gain and sets the top code, and the bandwidth falls to a quarter of the row's floor. Cold start was also missed (7.0 us at worst), and five relocks did not lock. With the cheaper fit (a copy of commit 920ad04 with the patch, `signoff sim signoff/pll.toml model --corner tt --at wire=1`) every trim failed as in the clean-clone check of commit 2f4d9b3 onwards: bandwidth_mhz 0, cold start 10 us, relock 2 us, no peaking or jitter printed, so the bandwidth row fails, in 331.9 s of CPU.

## Design failures

- The first DCO fit took the period as affine in the switched capacitance, with the band bits weighted from single-bit runs. Band 15 came out 12% off (osc bench figures at tt), because removing capacitance speeds the ring more as less is left. A quadratic in the switched capacitance left 1.4%, and the bend fitted to the band with all but the top bit set leaves the misses in the table above.
- The fine bank's weights from single bits set alone at code 0 predicted codes 255 and 511 about 0.2 to 0.3% off in frequency, because the bits together move the period by about 8 to 11% more than the sum of each alone. Neither a quadratic nor a cubic in the linear code value fixed it, and a curve of the share against the linear value could not hold 511 and 512 together. The weights now come from each bit toggled at mid-scale and the drift is corrected at measured codes, interpolated in code.
- The header's delay first read 12, -2.5, 2.5 and 12 ps for four steps of vctl. The crossing level is fixed while the swing follows vctl, which moves the edges by a step of its own. The steps are now paired there and back, which still scatters by about ±10 ps.
- A band change left the ring's period drifting by up to 0.2% over the first eight cycles, because the nodes behind opened band switches drain through their bleed resistors. The windows now wait 1.5 ns after a band change.
- The first plant missed a divided edge that fell at the end of a sub-step: the PFD was fed with edges predicted from the frequency at the sub-step's start, the pump's pulse then sped the ring past the edge, and up stayed set for the whole cycle. The edges are now predicted again from the mean frequency that the pulse gives.
- The first sampler bench used the kit's extracted inverters and a 4 ns conditioning cycle and took 43 s for four decisions. It now uses inverters of the same size in the deck and a 1 ns conditioning cycle (21 s for ten decisions).
- The first bias bench, with the whole pump on vcm, aborted with "Timestep too small" at the enable edge, and cost 21 s once fixed. It now loads vcm with R and C2 and vbn with five pump units (3 s).
- signoff writes its header and netlist as header.spice and cells.spice in the run folder, the names that the decks include, and the first bench stopped on copying a file onto itself.
- The first closed runs made a new Bench for each start within one cocotb test, and each started its own clock on ref_clk. With two clocks the controller saw edges of both, and cold starts at N = 15, 18 and 19 seemed to fail. One Bench is now started again for each run.
- The first closed runs waited 2500 cycles at each N whose band search had failed (N = 12 to 14 at ff), about 40 s of CPU for nothing. A run now stops at cal_fail.
- A first cut at shorter windows read the band run's points in four or five cycles, where refitting the edges of a finished run had shown them settled to within 7 ppm. In the new walk the middle bands' readings moved by up to 90 ppm and the top band's rest point by 400 ppm, and relocks by up to 5 cycles (commit 926c1a0 against c504025). Shortening the bottom band's windows alone, which refitting showed settled within 2 ppm, still moved the readings of bands 8 to 31 by up to 125 ppm (commit 1ec1000): it moves every later band change to another phase of the ring, and the drift after a change follows that phase. The band run keeps its windows, so its readings carry that scatter of about 100 ppm as they did before.
- At the crossing of ss with passives at 0.85 and wire 2 (loop bench of commit 66e8eb6, outside CI), the fit of the fine weights in band 31 put a step of -0.57% at the 255 to 256 carry, where the oscillator bench measured a rise of 0.010% (DCO note, crossings). The model's target then lay at fine 268, where its own curve gives 4.983 GHz, so the model's loop started 0.43% slow and its agreement with the transistor run came to 94%. Open, listed as model_fit_top_band. The weights come from the dco_operating runs in the band nearest 5 GHz, and their check points missed by up to 0.34% in that run.
