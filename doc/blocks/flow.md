# Controller flow

The controller `pll_ctrl` goes through the stock OpenROAD flow (ORFS in `$FLOW_HOME`) on its asap7 platform, from the RTL listed in `rtl/pll_ctrl.f` to a routed and filled design. `scripts/flow.py` runs the flow's stages one after another in its own work folder, then times the routed design in one OpenROAD session for each of the kit's two Liberty corners, with the flow's extracted parasitics and a 5% derate, and prints the figures of bench `flow`. The bench and its planted fault are defined in `benches/flow.toml`, outside `signoff/`, because the flow takes longer than CI allows a run (see Run time). `make flow` runs them through `signoff run benches/flow.toml --only spec,faults` on two cores, and `.venv/bin/python scripts/flow.py --out DIR` runs the bench alone. The other locked rows have no bench in that file, so that run lists them as failed, and only the three flow rows and the fault are its result. Under `signoff`, bench `flow` works in `$SIGNOFF_DIR`.

## Flow settings

`flow/config.mk` is the design configuration that the stock Makefile reads. It sets only what differs from the platform.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys' own Verilog reader stops with a syntax error at the window function of `pll_counter.sv`, which slang reads |
| CORNER | WC | Synthesis maps against the slow library. The platform's default is the fast one |
| CORNERS | slow fast | Placement, tree and routing repairs see both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | `$(WC_NLDM_LIB_FILES)`, `$(BC_NLDM_LIB_FILES)` | The kit's slow (0.63 V, 100 °C) and fast (0.77 V) NLDM libraries, RVT |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20 ps each | Leaves room for the 5% derate, which the flow itself does not apply |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.55 | |
| NUM_CORES | 1 | The sign-off run counts the bench as one core |

The flow's output (databases, GDS, reports and logs) stays in the work folder and is never committed.

## Constraints

`flow/constraint.sdc` is in the platform's units, ps and fF. Every input is driven by a BUFx2 and every output drives 2 fF, which is a kit-sized inverter in the next block and its wire.

| Clock or port | Constraint | Reason |
|---|---|---|
| ref_clk | 4000 ps | 250 MHz reference |
| div | 1150 ps | The ring's highest frequency is 10.36 GHz (ff, -40 °C), which gives 863 MHz (1158 ps) at the smallest N of 12 |
| ref_clk and div | asynchronous clock groups | Every crossing is a toggle taken by a two-flop synchroniser, or a bus held steady until its toggle has crossed, so no path between the clocks is timed |
| psel, penable, pwrite, paddr, pwdata | input delay 1200 ps max, 200 ps min, on ref_clk | 30% of the period for the APB master and its wire |
| prdata, pready, pslverr | output delay 1200 ps max, 0 min, on ref_clk | 30% of the period |
| early | input delay 2400 ps max, 2020 ps min, on the falling edge of ref_clk | The sampler's decision moves 20 to 60 ps after the rising edge and is retimed on the falling edge (DR-23). From the falling edge that is half a period plus the clock to output, with 400 ps allowed for a decision that resolves slowly near zero skew |
| bias_en, osc_en, pfd_en, cp_en, force_up, force_dn, band, fine, icp, oe, lock | output delay 800 ps max, 0 min, on ref_clk | Codes and enables settle within 80% of the period. pfd_en leaves on the falling edge, so it has 1200 ps |
| m, a | output delay 230 ps max, 0 min, on div | They leave on the falling edge of div and the swallow counter takes them near the rising edge, so they have half a period less 20% of the period (345 ps) |
| rst_n | false path | Asynchronous reset, which reaches only the two reset synchronisers. The released resets are timed as recovery and removal in each domain |

## Bench figures

The bench prints the figures below. The slack rows take the worse of the two corners.

| Figure | Meaning |
|---|---|
| route_violations | Violations left by the detailed router (`detailedroute__route__drc_errors` of the routing step's metrics) |
| setup_slack_ns, hold_slack_ns | Worst setup and hold slack, including recovery and removal, at the slow and fast corners with derates of 0.95 early and 1.05 late on cells and nets |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | The same at each corner |
| power_slow_mw, power_fast_mw | Total power of the flow's final report at each corner, vectorless with OpenSTA's default activity |
| cell_count, instances_with_fill, area_um2, utilisation_pct | Instances other than fill and tap cells, all instances, and the standard-cell area of the final report |
| wall_s, cpu_s | Wall time, and the CPU time of the script and all its children |

A missing report or metric, a line that does not parse, an infinite slack (nothing timed), a failed stage or a timing session that reports an error ends the bench with a non-zero exit and a message, and no slack is printed.

## Results

The figures below come from the routed design of the RTL at commit 32a373d, through bench `flow` in a development sign-off run (`signoff run` on a scratch configuration that held bench `flow`, its fault and the three flow rows of the locked file, `--only spec,faults`). Every slack is from the flow's extracted parasitics of the routed layout, timed by OpenSTA.

| Figure | Limit | Value | Where |
|---|---|---|---|
| route_violations | 0 | 0 | detailed router, after four iterations (1108, 85, 84, 0) |
| setup_slack_ns | at least 0 | 0.0837 | slow corner, from `ratio.m[2]` (falling edge of div) to port `m[2]` |
| hold_slack_ns | at least 0 | 0.0262 | fast corner, removal of `ratio.a[1]` after the div reset synchroniser |
| setup_slack_fast_ns, hold_slack_slow_ns | | 0.2234, 0.0591 | |
| power_slow_mw, power_fast_mw | | 0.433, 0.681 | whole controller, ref_clk at 250 MHz and div at 870 MHz |
| cell_count | | 5587 | 537 flip-flops, 547 tie cells, 182 repair buffers, 115 clock buffers and inverters |
| area_um2, utilisation_pct | | 668, 43 | standard cells, core of 0.43 utilisation |

The same flow on the same RTL gave the same figures in an earlier development run, whose routing also ended after four iterations at 0. The tightest setup paths are on the div side, and the reference domain keeps over 0.8 ns of setup slack at both corners. The early input, read in extra sessions on the same routed design with the bench's timing script, has 1.70 ns (slow) and 1.65 ns (fast) of setup slack and 1.84 ns (slow) and 1.93 ns (fast) of hold slack at its retiming flop, the margin on both sides that DR-23 asks for. The power is a vectorless estimate, with OpenSTA's default activity on the inputs, and is not a simulated workload.

The bench took 2284 s of wall time and 2269 s of CPU on one core. Detailed routing alone took 1763 s of it and global routing 209 s, while the stages up to the clock tree took 2.5 minutes. Each timing session takes about 6 s.

### After the cold-start change

`make flow` on a clean clone of commit 6b3d9ac, whose controller holds the interpolated fine start of the cold-start change (commits 775440a and cea15be, logic note), gave the figures below. It ran beside a CI check that took the other cores, so its times are upper bounds. The RTL of the present watchdog (commit cde9ada) differs from it in the arming of one register and was not taken through the flow.

| Figure | Limit | Value |
|---|---|---|
| route_violations | 0 | 0, after four iterations (1377, 84, 28, 0) |
| setup_slack_ns | at least 0 | 0.0966, at the slow corner (fast corner 0.2253) |
| hold_slack_ns | at least 0 | 0.0277, at the fast corner (slow corner 0.0607) |
| power_slow_mw, power_fast_mw | | 0.499, 0.787 |
| cell_count | | 6654 |
| area_um2, utilisation_pct | | 799, 44 |
| wall_s, cpu_s | | 2876, 2605 (detailed routing 35.5 minutes of wall time) |

The planted fault of the same `make flow` was not judged. Its flow, with the reference period at 4 ps, grows the design under repair and shared the machine with the CI check, so it was still routing when signoff's 60-minute time-out for the fault's run stopped it (3773 s of CPU by then), and signoff reported the fault as an error. `benches/flow.toml` now sets patience = 2, which doubles every time-out. That setting has not been run yet.

## Run time

CI may take 60 minutes on 8 cores, and no run may take over 30 minutes of CPU. The flow takes 38 minutes of CPU on one core, and signoff starts it after the loop runs (about 22 minutes in) and plants its fault only after every other check, so the bench and the fault would take CI to about 100 minutes. They therefore run outside CI, and the three rows and the fault stand in the pending list. The attempts to shorten the flow were development runs on the RTL of commit 32a373d:

| Attempt | Change | Result |
|---|---|---|
| 1 | 30% utilisation, density 0.40 | First routing iteration 9.9 minutes with 1053 violations, no faster. Stopped there |
| 2 | 25% utilisation, density 0.35 | First iteration 10.3 minutes (979 violations), second 11.5 minutes. The power grid's M1 to M2 vias grow with the area (266,000 against 172,000), so a sparser core gives the router more to check |
| 3 | 60% utilisation, density 0.72 | First and second iterations 9.2 minutes each (1265 and 131 violations), routing 28.6 minutes in all, and 0 violations at the end. The stages up to routing took 35.9 minutes |
| 4 | `-no_pin_access` for the detailed router, which reuses the access points of global routing, and SKIP_INCREMENTAL_REPAIR | The router skipped its own pin access, which takes 3.3 minutes, and global routing took 7 s less. Stopped in the first iteration |
| 5 | Global routing layer adjustment 0.5 in place of the platform's 0.25, given as FASTROUTE_TCL on make's command line | Not taken: global routing derated every layer exactly as before, and the first iteration again left 1265 violations, after 9.2 minutes of CPU. Not repeated |

Every routing pass costs about as much as the first, because the second iteration rips up and reroutes every net, so the flow stays near 30 minutes of CPU whatever the floorplan. Threads would shorten the wall time, but not the CPU, and the bench is counted as one core.

## Planted fault

`tests/faults/flow_period_ns.patch` writes the reference period as 4, in ns, where the flow takes ps. ref_clk then runs at 4 ps, and the row setup_slack must fail.

Applied with `patch -p1` to a copy of commit 32a373d and run through `scripts/flow.py` by hand (development run), the flow still routed with 0 violations, but repair grew the design to 7297 cells and 821 um^2, and the bench printed setup_slack_ns = -2.2676 (slow) and -1.0842 (fast), and hold_slack_ns = -0.1641, so both slack rows fail. That run took 2820 s of wall time and 2799 s of CPU. In the development sign-off run named under Results, signoff planted the patch in its own copy and reported it caught by spec:setup_slack at -2.2676 ns, with the same figures, after 2890 s of wall time and 2860 s of CPU for the bench.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The flow's synthesis stopped with a syntax error at line 126 of `pll_counter.sv` (`return 13'd1 << clamped;`) | Yosys' own Verilog reader does not take a return statement that begins with a sized constant, which slang and Icarus read | SYNTH_HDL_FRONTEND = slang, the reader that `scripts/run_rtl_tests.sh` already uses |
| The flow takes 38 minutes of wall time on one core, against the 10 minutes that the plan gave bench `flow`, and the planted fault runs it once more | Detailed routing takes 29 minutes. Its first iteration on one core takes 8.5 minutes and leaves 1108 violations, most of them end-of-line keep-out and spacing on M2 and M3, and its second iteration reroutes as long again | Open. The bench and its fault run outside CI (see Run time) |
