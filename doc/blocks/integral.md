# Integral path

The integral path turns the bang-bang sampler's decisions into the DCO fine code. It runs on the 250 MHz reference clock and has three stages: a retiming flop on `early`, a 16-bit accumulator (10 integer and 6 fractional bits) whose gain halves at every sign change of the decisions, and a first-order sigma-delta modulator that dithers the fine LSB with the fraction. The module is `pll_integral` in `rtl/pll_integral.sv`. It is plain synthesisable SystemVerilog with 40 flops, every one with an asynchronous reset to a constant, and no latches.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | Reference clock, rising edge |
| rst_n | in | 1 | Asynchronous reset, active low. You must release it synchronously to clk |
| enable | in | 1 | The accumulator steps while high. While low the code and the gain hold, and the modulator keeps dithering |
| early | in | 1 | Sampler decision, valid just after the rising edge. 1 (div leads, ring too fast) steps the code down, 0 steps it up |
| fine_init | in | 10 | Code loaded in reset and on restart |
| ki_start | in | 3 | Gain after reset or restart, as a right shift of 8 LSB (0 gives 8 LSB, 2 gives 2 LSB, 7 and above give 1/16 LSB) |
| restart | in | 1 | One-cycle pulse that loads fine_init and sets the gain back to its start value |
| fine | out | 10 | Dithered code to the DCO fine bank |
| fine_int | out | 10 | Integer part of the accumulator, for observation |
| ki_lock | out | 1 | High while the gain is at its lock value of 1/16 LSB |
| fine_sat | out | 1 | High after an update that was clipped at 0 or at 1023 + 63/64 |

Codes count up in frequency, so `early = 1` lowers the code. This matches the loop sign table in the architecture description (section "Loop design").

## Behaviour

A decision made by the sampler at rising edge k is retimed at edge k+1 and moves the accumulator at edge k+2. `fine` and `fine_int` are both registered and change on the same edge.

The gain `ki` is kept in units of 1/64 LSB and starts at 512 >> ki_start after reset or restart (512, which is 8 LSB, for a cold start). Every sign change of the retimed decision stream halves it, down to 4 (1/16 LSB), where it stays. The sequence is 8, 4, 2, 1, 1/2, 1/4, 1/8 and 1/16 LSB. The step taken on the edge that sees the sign change already uses the halved gain. The first decision after reset or restart never counts as a change, and while `enable` is low neither the gain nor the decision history moves.

The accumulator saturates at 0 and at 65535 (1023 + 63/64) and never wraps. `fine_sat` is registered and is high for the cycle after every enabled update that would have left that range. An update that lands exactly on a bound does not set it.

The modulator is an error-feedback accumulator of the 6 fractional bits. On every edge it adds the new fraction to its error register, and its carry is added to the new integer part to form `fine`. With a held code the sum of `fine` over any 64 consecutive cycles equals the accumulator value in units of 1/64 LSB. Where the integer part is 1023 and the carry is set, `fine` holds 1023 instead of wrapping, so at the top of the range the mean of `fine` sits up to 63/64 LSB low.

In reset every register takes a constant value, and `fine` and `fine_int` show `fine_init` through a multiplexer. The first rising edge after release loads `fine_init` into the accumulator, so `fine_init` must be stable across that edge. A `restart` pulse does the same load on its edge and clears the modulator error.

| Event | Effect |
|---|---|
| early changes just after edge k | Retimed at k+1, fine_int and fine move at k+2 |
| restart high at edge k | fine = fine_int = fine_init after edge k, gain 8 LSB, ki_lock low |
| enable low at edge k | No step at edge k |
| rst_n low | At once fine = fine_int = fine_init, ki_lock and fine_sat low |

## Testbench

`tb/tb_pll_integral.sv` is a self-checking Icarus testbench with known answers. It prints each case as it runs, ends with a line `N passed, M failed`, and exits with a non-zero status on any failure. Run it from the repository root:

```
mkdir -p build
iverilog -g2012 -o build/tb_pll_integral.vvp rtl/pll_integral.sv tb/tb_pll_integral.sv
vvp -n build/tb_pll_integral.vvp
```

| Case | Known answer |
|---|---|
| Reset | fine and fine_int equal fine_init (600) in reset and after release |
| early held high | fine_int falls by exactly 8 every cycle, 600 to 536 |
| Latency | early falls after edge k: edge k+1 still steps down 8, edge k+2 steps up 4 |
| Alternating decisions | Accumulator 31488, 31744, 31616, 31680, 31648, 31664, 31656, 31660, then ±4 only. ki_lock rises with the eighth step |
| Sigma-delta average | Sum of fine over 64 held cycles equals the accumulator, for 31660 and 16 further values 4 apart |
| Saturation at 0 | From 3, clipped to 0 with fine_sat high and fine 0 |
| Saturation at the top | From 1020, clipped to 65535 with fine 1023 for 70 cycles (no wrap) |
| Restart | After lock, restart loads 321 and the next steps are exactly 8 |
| Hold | enable low freezes code and gain while early toggles |
| Asynchronous reset | Mid-cycle reset shows fine_init at once |
| Whole run | No unknown output, and fine is always fine_int or fine_int + 1 |

The testbench passed all 11 cases (Icarus 13.0, 0.03 s of CPU). It also failed as it should on eight altered copies of the RTL: a sign swap, a starting gain of 16 LSB, no floor on the halving, a wrapping `fine`, no clamp at 0, halving one step late, a second retiming flop, and a restart that keeps the gain.

## Co-simulation in ngspice

The loop bench runs the logic inside the transistor deck through the XSPICE `d_cosim` model with Icarus (`simulation="ivlng"`). `rtl/pll_integral_cosim.sv` wraps `pll_integral` with one input vector and one output vector, because Verilator's `vlnggen` reorders scalar ports. The Icarus shim maps the first node inside a `d_cosim` bracket to the top bit of the vector, so you list the nodes in the order of the concatenation.

| Vector | Bits, first node first |
|---|---|
| pins_in[17:0] | clk, rst_n, enable, early, restart, ki_start[2] down to ki_start[0], fine_init[9] down to fine_init[0] |
| pins_out[21:0] | fine[9] down to fine[0], fine_int[9] down to fine_int[0], ki_lock, fine_sat |

Build the VVP file into a folder of your choice (never into the source tree):

```
scripts/build_cosim.sh BUILD_DIR
```

The script runs `iverilog -g2012 -s pll_integral_cosim -o BUILD_DIR/pll_integral_cosim.vvp rtl/pll_integral.sv rtl/pll_integral_cosim.sv`. The model and instance lines are:

```
.model integral d_cosim simulation="ivlng" sim_args=["pll_integral_cosim.vvp"] delay=60.4p
Aintegral [clk_d rst_d enable_d early_d restart_d
+ init9_d init8_d init7_d init6_d init5_d init4_d init3_d init2_d init1_d init0_d]
+ [fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ int9_d int8_d int7_d int6_d int5_d int4_d int3_d int2_d int1_d int0_d lock_d sat_d] integral
```

ngspice finds the shim (`ivlng`), `ivlng.vpi` and `libvvp` in its own library folder, so the model needs no `lib_args`. Both SystemVerilog files carry `` `timescale 1ps / 1ps``. The shim advances VVP in ticks of the time unit, so a 1 ps unit keeps the output times close to the SPICE times.

| Element | Setting | Reason |
|---|---|---|
| adc_bridge into the logic | Threshold vdd/2, delay 3.3 ps | Comparator at mid-supply with a buffer's delay |
| d_cosim | delay 60.4 ps | Clock to QN of DFFHQNx1 in the kit's TT Liberty is 50 to 65 ps at 20 ps of clock slew and 0.7 to 2.9 fF of load |
| dac_bridge out of the logic | 0 to vdd, 15 ps edges | Edge of a small driver |

The delays are kept off whole picoseconds on purpose (see "Notes on d_cosim").

## Bench deck

`benches/behavioural/cosim_integral.sp` runs the wrapper for 1 µs. The clock (20 ps edges) and `early` (a PWL pattern that changes 100 ps after each rising edge) each pass a kit-sized inverter (nmos_rvt and pmos_rvt, l=20n nfin=3) into the adc_bridge. `fine_init` is 600 from DC levels, reset is released at 9 ns (the load edge is at 10 ns) and `enable` is high from 11 ns to 723 ns. Each `fine` bit drives a kit-sized inverter loaded by 0.5 fF through its dac_bridge. `early` asks for down until 50 ns, up until 90 ns, alternates every cycle until 126 ns, and asks for up after that. The expected values follow by hand:

| Figure | Hand value | Why |
|---|---|---|
| fine_int_down (57 ns) | 512 | 600 − 11 × 8 |
| fine_int_up (97 ns) | 552 | 512 + 10 × 4, the first up step halved |
| ki_lock_up (97 ns) | 0 | Only one sign change so far |
| fine_int_final (999 ns) | 559 | 552 − 2 + 1 − 1/2 + 1/4 − 1/8 + 1/16, two pairs of −1/16 and +1/16, then 147 steps of +1/16 give 559 + 56/64, held after 723 ns |
| fine_average (724 to 980 ns) | 559.875 | Mean of the dithered code over 64 held cycles |
| ki_lock_final | 1 | |
| fine_sat_final | 0 | |

Run it in the build folder, because `d_cosim` opens the `sim_args` file relative to the working directory. The sign-off runner puts the corner header in front of the deck.

## Results

Every figure below comes from `benches/behavioural/cosim_integral.sp` at tt (7nm_TT models, 0.70 V, 25 °C, rfactor = cfactor = 1, wire = 1), 1 µs at a maximum step of 1 ps with trap integration. All seven figures equal the hand values.

| Figure | Measured | Hand value |
|---|---|---|
| fine_int_down | 512 | 512 |
| fine_int_up | 552 | 552 |
| ki_lock_up | 0 | 0 |
| fine_int_final | 559 | 559 |
| fine_average | 559.875 | 559.875 |
| ki_lock_final | 1 | 1 |
| fine_sat_final | 0 | 0 |

The CPU cost of `d_cosim` was measured by running the same deck with the `d_cosim` instance replaced by XSPICE pull-downs on its 22 outputs, so the fine bank inverters stay still in that run. It was run before the adc_bridge delay moved from 3 ps to 3.3 ps. Both runs took about one million time points.

| Run (tt, 1 µs) | User CPU | System CPU | Time points |
|---|---|---|---|
| cosim_integral.sp | 452.8 s | 28.4 s | 1003643 |
| Same deck without d_cosim | 468.6 s | 3.3 s | 1003380 |

The difference in total CPU (9 s, or 0.04 s per reference cycle) is smaller than the spread between runs on this shared machine, which shows as the lower user time of the run with `d_cosim`. The system time, which holds the thread handoffs, rose by 25 s (0.1 s per reference cycle). A deck without transistors (ideal clock and `early`, no loads, `d_cosim` delay 40 ps), 100 ns long, took 5.8 s with `d_cosim` and 2.6 s without, which bounds the cost at about 32 µs per time step or 0.13 s per reference cycle. For the 300 ns loop run (75 reference cycles) you can expect 3 to 10 s of extra CPU, small against the transistors.

## Notes on d_cosim

- `d_cosim` opens the `sim_args` file relative to the working directory of ngspice, not the folder of the deck. When the file is missing, the log shows `Unable to open input file` and two warnings about mismatched input and output counts, and the run goes on with every output at 0 and exit status 0. Fail the bench on that line.
- At time 0 `d_cosim` sets every output to 0, and the Verilog values reach the bridges one `delay` later. The operating point is therefore solved with a fine code of 0 whatever `fine_init` is, and `fine_init` arrives 60.4 ps plus the 15 ps dac edge into the run.
- The shim writes 0 to every Verilog input when VVP starts, and the levels of the deck at time 0 are applied on top of that before VVP runs. With `rst_n` held low at time 0 the reset takes effect at once. With `rst_n` high at time 0 the core never sees a falling edge and every output stays unknown (the dac bridges sit at `out_undef`). Hold `rst_n` low at time 0, or at least over one clock edge.
- The model is called on every accepted time step, not only on input events, and hands control to the VVP thread and back through pthread condition variables each time. Its cost therefore grows with the number of time steps, not with the activity of the logic.
- An XSPICE delay that is a whole number of maximum time steps can abort the run. With adc_bridge delays of 3 ps and a `d_cosim` delay of 60 ps the 1 µs run stopped at 242.078 ns with `Timestep too small` (trouble with node `vearly#branch`), because an output event fell within rounding of a 1 ps step. Delays of 3.3 ps and 60.4 ps ran through. Keep every bridge and gate delay off multiples of the maximum step.
- Icarus 13 takes `$isunknown` of a concatenation as true inside an `if`. The testbench uses the reduction XOR compared with `1'bx` instead.

## What was not run

Only the tt corner was run, with wire = 1. The logic does not depend on the corner, and the deck's figures are codes, so ss, ff and the doubled wire load were not run. The wrapper was linted with Verilator (`--lint-only -Wall`, no warnings), but no Verilator library was built with `vlnggen` and no co-simulation with Verilator was run. Yosys (`read_slang`, generic `synth`) gave 40 flops with asynchronous reset, about 360 gates and no latches. No synthesis to the kit's cells and no timing analysis were run. The testbench has no random cases.

## Design failures

- The first testbench run read 0 for `fine` in reset and counted unknown outputs on every cycle. The reset was set by a declaration initialiser, which gives no falling edge, and `$isunknown` of a concatenation is always true in Icarus 13. Fix: reset is asserted 10 ps into the run, and the unknown check uses the reduction XOR.
- A probe deck with `rst_n` high from time 0 left every output unknown from the first clock edge on (the code read 511.5). Cause: the shim's own 0 on the input and the deck's high level merge at time 0, so no reset edge is seen. Fix: the bench holds `rst_n` low until 9 ns.
- The 1 µs bench with delays of 3 ps (adc_bridge) and 60 ps (`d_cosim`) aborted at 242.078 ns with `Timestep too small` and exit status 1. Cause: an output event landed within rounding of a 1 ps time step. Fix: 3.3 ps and 60.4 ps, after which the whole run completed.
