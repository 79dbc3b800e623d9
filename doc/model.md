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

The band bank's weights vk come from each band bit set alone at fine 0, and q and r make the single bits add up to the top band and reproduce the band with all but the top bit set. Each fine weight wj is the bit's effect toggled beside the others at mid-scale (cleared from code 511, and the top bit set on 511), and the four low bits are measured together and split in binary. Bits set together move the period by more than the sum of their weights, so c corrects the share by the drift measured at codes 255, 511, 512 and 767, interpolated in code between them and zero at both ends. A and S are taken as measured in the bands where the fit measured both ends of the fine code. Both banks' steps therefore carry their measured nonlinearity, and the carry from 511 to 512 is measured.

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

The model bench (`scripts/model_bench.py`, bench `model` of `signoff/pll.toml`) runs these benches in its own run folder, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and writes the parameters to `parameters.json` there. The committed decks in `benches/model/` include `header.spice` and `cells.spice`, which signoff writes into the run folder. The DCO decks are generated by `model/fit.py`, because the number of band bits is read from the DCO's port list (band3 to band0 or band4 to band0) and the code schedule follows the corner.

| Parameter | Bench | How it is read |
|---|---|---|
| vcm and the bias settling time | `bias_start.sp`: en rises through 1 kOhm, five pump units on vbn, R and C2 on vcm | Final vcm, and the last time that vcm or vbn lies outside 2 mV of its final value |
| I_up and I_dn against code, and their change with vctl | `pump_dc.sp`: bias and pump, vctl held at vcm, the pump forced up and then down | Codes 1 to 63 in 17 steps, interpolated between. The idle current at each point is the loop resistor's and is taken off. The slope with vctl comes from vcm ± 80 mV at codes 8, 32 and 63 |
| R and C2 | `network_ac.sp`: bias, idle pump at code 21 and the DCO's header gate, 1 A of AC test current into vctl | R from the real part of the admittance at 1 MHz, C2 from its imaginary part at 100 MHz. The values at 10 MHz to 1 GHz are kept as a check |
| Sampler offsets | `sampler.sp`: ref and div through 200 Ohm and two inverters, a 1 ns cycle that sets the previous decision, then a test edge with ref high for 2 ns. The decision is read 3.5 ns after the edge | Five bisections of the skew from -7.9 to +10.3 ps after a lag and after a lead, converted to the skew at the sampler's pins. A bound that never moves fails the fit |
| Band bank, fine span, Kv/f | `dco_scout`, then `dco_bands`: every band bit alone, all but the top one and all together at fine 0, fine 1023 in the bottom, middle and top bands, Kv/f at ±20 mV in the bottom and top bands, two bands at fine 512 held back as checks | Period from a straight-line fit of the output's rising edges over six to eight cycles. After a band change the window waits 1.5 ns for the opened switches' nodes to drain |
| Fine bank, header delay, curve against vctl | `dco_operating`, in the band whose mid-scale lies nearest 5 GHz: fine 0 and 1023, the codes of the fine weights and the knots (255, 383, 447, 479, 495, 496, 511, 512, 767), checks at 127 and 895, vctl steps of ±20 mV there and back, and vctl at ±40 and ±80 mV | The header delay is where the edge-time lines before and after each vctl step cross, less the time of the step. The crossing level is fixed while the ring's swing follows vctl, so each step down is averaged with the step back up |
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

The model's rows come from this closed loop at the corner of the fit, on the schematic. Runs of `signoff sim signoff/pll.toml model --corner tt -j 1` and `--corner ff -j 1` at commit 2b6b045:

| Figure | tt | tt, wire 2 | ff | ff, wire 2 |
|---|---|---|---|---|
| Cold starts, N and cycles | 12 to 20, 1180 to 1210 | 12 to 20, 1181 to 1221 | 15 to 20, 1177 to 1293. 12 to 14 end in cal_fail | 15 to 20, 1177 to 1281. 12 to 14 end in cal_fail |
| cold_start_us (row 5 us) | 4.84 at N = 19, met | 4.884 at N = 14, met | 10 (the limit), missed | 10, missed |
| Relocks after a change of one | 16 of 16 in 200 to 236 cycles | 16 of 16 in 199 to 247 cycles | 10 of 16 in 208 to 230 cycles. The six steps from or to 12 to 14 do not lock | 10 of 16 in 207 to 227 cycles |
| relock_us (row 1 us) | 0.944 from 13 to 12, met | 0.988 from 14 to 15, met | 2 (the limit), missed | 2, missed |
| Stretch row of 0.5 us | missed | missed | missed | missed |
| Trim at 12, DIVN 20 and back, cycles to lock | 617, 640 | 624, 611 | not run, no lock at 12 | not run |
| Pump codes set by the trim | 22, 23 | 22, 23 | 19, 20 | 19, 20 |
| bandwidth_mhz (row 7 to 13 MHz) | 9.37 to 9.86, met | 9.39 to 9.88, met | 9.01 to 9.56, met | 9.01 to 9.56, met |
| peaking_db (row 1.5 dB) | 0, met | 0, met | 0, met | 0, met |
| cpu_s of the bench | 341.5 | 337.2 | 295.6 | 310.1 |

At ff the 16-band DCO starts at 3.56 GHz (3.55 GHz at wire 2), so N = 12 to 14 have no band, the search ends in cal_fail as it must, and the steps to or from them cannot relock. That is the DCO's range at ff (DR-20, DR-28), which the 32-band DCO is to mend, and it alone fails the cold-start and relock rows at ff. The cold start at ff and N = 15 also takes 1293 cycles (5.17 us), over the row, because its target lies just above ring band 0 and the search adds its seventh count (logic note). The relock margin at tt is thin: 247 cycles against 250 with wire 2.

Before the trim's target was corrected (commit d06cf0d), the trim set pump codes 15 and 16 at tt and 14 and 15 at ff, which gave 6.3 to 7.0 MHz. Before the ratio change moved the fine code (commit 2b6b045), a step from 12 to 13 never relocked at tt or ff (runs at commit c995eba).

ss was not run through the closed loop. `signoff sim signoff/pll.toml model --corner ss --at wire=1` at commit d85dcb2 stopped in the fit, at the sampler bench (no switching point between -7.9 and +10.3 ps after a lag), as before.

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

From Python, `model.fit.fit(header, netlist, folder, corner, step=2e-12, target_hz=5e9)` returns the parameters, and `model.blocks.target_codes(parameters, ratio)` and `model.blocks.pump_code_for(parameters, band, gain)` choose the codes of a run. `model.compare.agreement_pct(parameters, start, transistor_errors)` gives the agreement in %, where start names ratio, band, icp, fine (or fine_offset from the model's target), vctl and ki_start, and transistor_errors are the run's phase errors in s from its first cycle, at least 25 of them. `model.compare.read_cycles(path)` reads them from the loop bench's cycles.csv.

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

The bench costs 337 to 342 s of CPU at tt and 296 to 310 s at ff (the runs above, on a machine shared with other runs, where the same bench cost 258 and 265 s at tt at commit c995eba). Before the closed runs it cost 241 s and 247 s at tt. By-hand runs at tt put about 220 s of it in the three DCO runs (scout, bands and the operating band), 21 s in the sampler, 17 s in the pump and 3 s in the bias. The DCO runs are set by their length, 95 ns of the ring at a 2 ps step at tt, rather than by their points. The model's own evaluation takes about a second. The closed runs take about 41 s at tt (27 runs, about 20,000 reference cycles at about 2 ms each, most of it in `Plant.cycle`). At ff they took about 70 s at commit c995eba, most of it waiting 2500 cycles at each N whose search had failed. A run has stopped at cal_fail since commit d85dcb2, and the closed runs on the ff fit then took 27 s (`scripts/model_bench.py --parameters`, a development run).

## Not done yet

- The cold-start and relock rows are missed at ff, where N = 12 to 14 lie below the 16-band DCO's range and N = 15 takes a seventh count (logic note).
- jitter comes with the noise estimate.
- Each closed-loop start uses one divider phase (seed 1 + N, or PLL_SEED + N when that variable is set), so cold starts and relocks are not run over all initial phases. Development runs with PLL_SEED 2 and 3 on the committed tt fit (`scripts/model_bench.py --parameters`, commit 3d17590) gave cold starts of at most 4.816 and 4.792 us, relocks of at most 0.944 us in both, and the same bandwidth and peaking.
- tt and ff were run through signoff at both wire loads. The bench fails at ss on the sampler, so no closed-loop figure exists there, and the trim's target (logic note) has not been checked at ss.
- The ring's frequency against vctl is measured only to ±80 mV, and the plant holds it at the ends. The proportional path's reach above vcm, which decides whether a ratio step up slips, therefore rests on that hold.
- The agreement with the transistor loop has been computed only against a trajectory read off a plot (see above).
- The band bank misses the two check bands by up to 0.7% in frequency, so a band that the fit did not measure can be off by about a tenth of a band step. Only the band nearest 5 GHz is measured closely.
- The header's delay scatters by about ±10 ps between the four vctl steps, which is its resolution here. The fitted value is the mean.

## Fault check by hand

`tests/faults/ripple_cap_pf.patch` enters C2 in pF, and its [[fault]] entry holds it to the bandwidth row, which signoff reruns at every corner (about 5 minutes of CPU at tt and at ff, and a stop in the fit at ss). Run by hand on copies of commit 0204034 with `signoff sim signoff/pll.toml model --corner tt --at wire=1 -j 1`:

| Copy | C2 read by the fit | Pump codes set by the trim | bandwidth_mhz | peaking_db | cpu_s |
|---|---|---|---|---|---|
| Clean | 153.8 fF | 22, 23 | 9.37 to 9.86, met | 0, met | 291.3 |
| With the patch | 150.0 pF | 63 | 2.34 to 2.36, missed | 23.3, missed | 322.7 |

With C2 a thousand times larger the forced pump moves vctl by almost nothing within the trim's window, so the trim reads a tiny gain and sets the top code, and the bandwidth falls to a quarter of the row's floor. Cold start was also missed (7.0 us at worst), and five relocks did not lock.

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
