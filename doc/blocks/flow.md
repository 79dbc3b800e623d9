# Controller flow

The controller `pll_ctrl` goes through the stock OpenROAD flow (ORFS in `$FLOW_HOME`) on its asap7 platform, from the RTL listed in `rtl/pll_ctrl.f` to a routed and filled design. `scripts/flow.py` runs the flow's stages one after another in its own work folder, then times the routed design in one OpenROAD session for each of the kit's two Liberty corners, with the flow's extracted parasitics and a 5% derate, and prints the figures of bench `flow`. The bench is part of `signoff/pll.toml`, so every CI run takes the controller through the flow and judges its three rows. To run it alone, use `.venv/bin/python scripts/flow.py --out DIR`. Under `signoff` it works in `$SIGNOFF_DIR`.

## Flow settings

`flow/config.mk` is the design configuration that the stock Makefile reads. It sets only what differs from the platform.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys' own Verilog reader stops with a syntax error at the window function of `pll_counter.sv`, which slang reads |
| SYNTH_CANONICALIZE_TCL | `flow/canonicalize.tcl` | Sets `keep` on the flops of the integral path's `fine_code` and `unit_code` right after the design is read. Unit 7 of the DCO's fine bank loads the same value as fine[9], and without the attribute `opt_merge` folds the two into one flop, so unit 7 would lose the flop of its own that DR-32 asks for |
| CORNER | WC | Synthesis maps against the slow library. The platform's default is the fast one |
| CORNERS | slow fast | Placement, tree and routing repairs see both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | `$(WC_NLDM_LIB_FILES)`, `$(BC_NLDM_LIB_FILES)` | The kit's slow (0.63 V, 100 °C) and fast (0.77 V) NLDM libraries, RVT |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20 ps each | Leaves room for the 5% derate, which the flow itself does not apply |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.55 | |
| NUM_CORES | 1, and 4 for the route stage | The script gives `NUM_CORES=4` on make's command line for the route stage alone. Placement stays on one thread |

The flow's output (databases, GDS, reports and logs) stays in the work folder and is never committed.

## Constraints

`flow/constraint.sdc` is in the platform's units, ps and fF. Every input is driven by a BUFx2 and every output drives 2 fF, which is a kit-sized inverter in the next block and its wire.

| Clock or port | Constraint | Reason |
|---|---|---|
| ref_clk | 4000 ps | 250 MHz reference |
| div | 1150 ps | The ring's highest frequency is 10.36 GHz (ff, -40 °C), which gives 863 MHz (1158 ps) at the smallest N of 12 |
| ref_clk to div, div to ref_clk | `set_max_delay -ignore_clock_latency` of 1150 ps and 4000 ps, hold not checked | Every crossing is a toggle taken by a two-flop synchroniser, or a bus held steady until its toggle has crossed (M and A into div, the count into ref). One period of the receiving clock keeps each held bus settled before its toggle can be taken |
| psel, penable, pwrite, paddr, pwdata | input delay 1200 ps max, 200 ps min, on ref_clk | 30% of the period for the APB master and its wire |
| prdata, pready, pslverr | output delay 1200 ps max, 0 min, on ref_clk | 30% of the period |
| early | input delay 2400 ps max, 2020 ps min, on the falling edge of ref_clk | The sampler's decision moves 20 to 60 ps after the rising edge and is retimed on the falling edge (DR-23). From the falling edge that is half a period plus the clock to output, with 400 ps allowed for a decision that resolves slowly near zero skew |
| bias_en, osc_en, pfd_en, cp_en, force_up, force_dn, band, fine, fine_unit, icp, oe, lock | output delay 800 ps max, 0 min, on ref_clk | Codes and enables settle within 80% of the period. pfd_en leaves on the falling edge, so it has 1200 ps. fine_unit is constrained on lines of its own, because the planted fault `flow_early_rising` takes the list of the others as its patch context |
| m, a | output delay 230 ps max, 0 min, on div | They leave on the falling edge of div and the swallow counter takes them near the rising edge, so they have half a period less 20% of the period (345 ps) |
| rst_n | false path | Asynchronous reset, which reaches only the two reset synchronisers. The released resets are timed as recovery and removal in each domain |

Until commit a138b01 the two clocks were declared asynchronous, so no path between them was timed. The maximum delays replaced that declaration. Timed with either set of constraints, the routed design of the four-thread run under "Route threads" gave the same worst slack at both corners. Its crossings have 930 ps to spare from ref to div (`ratio.held` into `ratio.a`) and 966 ps from div to ref (the count into the band search's remainder) at the slow corner.

## Bench figures

The bench prints the figures below. The slack rows take the worse of the two corners.

| Figure | Meaning |
|---|---|
| route_violations | Violations left by the detailed router (`detailedroute__route__drc_errors` of the routing step's metrics) |
| wirelength_um | Routed wirelength (`detailedroute__route__wirelength`) |
| setup_slack_ns, hold_slack_ns | Worst setup and hold slack, including recovery and removal, at the slow and fast corners with derates of 0.95 early and 1.05 late on cells and nets |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | The same at each corner |
| power_slow_mw, power_fast_mw | Total power of the flow's final report at each corner, vectorless with OpenSTA's default activity |
| cell_count, instances_with_fill, area_um2, utilisation_pct | Instances other than fill and tap cells, all instances, and the standard-cell area of the final report |
| wall_s, cpu_s | Wall time, and the CPU time of the script and all its children |

A missing report or metric, a line that does not parse, an infinite slack (nothing timed), a failed stage or a timing session that reports an error ends the bench with a non-zero exit and a message, and no slack is printed.

## Results

The controller now drives the DCO's 15 fine units from flops of their own (DR-32, logic note). The figures below come from one development run of bench `flow` on commit c977186 (`signoff sim signoff/pll.toml flow --out DIR`, four route threads, sharing the machine with other benches). Every slack is from the flow's extracted parasitics of the routed layout, timed by OpenSTA.

| Figure | Limit | Value | Where |
|---|---|---|---|
| route_violations | 0 | 0 | detailed router, after six iterations (1104, 109, 53, 1, 1, 0) |
| setup_slack_ns | at least 0 | 0.0850 | slow corner, the output `m[0]` on div |
| hold_slack_ns | at least 0 | 0.0247 | fast corner, into `ratio.request_synchroniser` |
| setup_slack_fast_ns, hold_slack_slow_ns | | 0.2248, 0.0470 | |
| power_slow_mw, power_fast_mw | | 0.281, 0.436 | whole controller, vectorless |
| cell_count, area_um2, utilisation_pct | | 5524, 659, 42 | 448 flip-flops (206 set/reset, 242 without reset), 216 tie cells |
| wirelength_um | | 17912 | |
| wall_s, cpu_s | | 623, 1221 | |

The 15 unit outputs arrive 517 to 557 ps after the reference edge at the slow corner and 149 ps or more after it at the fast one, so they keep at least 2.64 ns of setup slack and 0.149 ns of hold slack. fine[9] arrives at 537 ps at the slow corner, beside unit 7 at 537 ps. The synthesised netlist holds all 10 code flops and all 15 unit flops. These figures were read with the bench's timing script and `report_checks` to the `fine_unit` ports on the routed design of the same run. Against the CI check of commit ed55c52 below, the design has 15 more flops and 76 more cells, and the worst setup and hold paths are of the same kinds (an `m` output on div, and the ratio request synchroniser). The planted faults were not run on this RTL.

The figures below come from bench `flow` in the clean-clone CI check of commit ed55c52 (`signoff run signoff/pll.toml`, whole), on the RTL of the smaller controller with the cal_fail fix (logic note). Every slack is from the flow's extracted parasitics of the routed layout, timed by OpenSTA.

| Figure | Limit | Value | Where |
|---|---|---|---|
| route_violations | 0 | 0 | detailed router, after six iterations (1001, 78, 51, 1, 1, 0) |
| setup_slack_ns | at least 0 | 0.0818 | slow corner, the output `m[1]` on div |
| hold_slack_ns | at least 0 | 0.0247 | fast corner, into `ratio.request_synchroniser` |
| setup_slack_fast_ns, hold_slack_slow_ns | | 0.2229, 0.0547 | |
| power_slow_mw, power_fast_mw | | 0.758, 1.200 | whole controller, vectorless |
| cell_count, area_um2, utilisation_pct | | 5448, 645, 42 | 206 set/reset flip-flops, 227 without reset, 216 tie cells |
| wirelength_um | | 17483 | |
| wall_s, cpu_s | | 571, 1111 | beside the six loop runs and the other benches |

In the reference domain the worst setup path keeps 0.87 ns, at the output `pfd_en`, and the combinational read path from `paddr` to `prdata` 1.10 ns. The crossings keep 0.93 ns (ref to div, `ratio.held` into `ratio.m`) and 1.54 ns (div to ref, the count into the band search's product). The early input keeps 1.70 ns (slow) and 1.65 ns (fast) of setup slack and 1.84 ns and 1.93 ns of hold slack at its retiming flop on the falling edge, the margin on both sides that DR-23 asks for. These path figures were read with the bench's timing script on the routed design of the same run. The power is a vectorless estimate, with OpenSTA's default activity on the inputs, and is not a simulated workload (see "Earlier runs").

The planted fault of the same check was caught by spec:setup_slack at -0.3431 ns (fast corner, -0.2918 ns at the slow one), after 463 s of wall time and 1147 s of CPU.

Commit ed55c52 names one condition of the band search once where it was written three times. Yosys proves the module equivalent to the one before, but synthesis maps it to 41 fewer generic cells, so the routed design differs. The checks of the two commits before it gave, on the same logic:

| Check | route_violations | setup_slack_ns | hold_slack_ns | cell_count | power_slow_mw | Flow wall time | Fault caught at |
|---|---|---|---|---|---|---|---|
| 0f74362 (cal_fail fix) | 0 | 0.0851 | 0.0247 | 5470 | 0.412 | 596 s | -0.3426 ns |
| 8fc5e5e (before the cal_fail fix) | 0 | 0.0800 | 0.0221 | 5454 | 0.259 | 806 s | -0.341 ns |

## Route threads

The route stage was run once on one thread and once on four, on the same RTL and constraints (commit 6f6f650, whose RTL is that of a138b01), each from synthesis in its own folder with nothing else but a second flow and the RTL work sharing the machine. Every figure of the routed design came out the same.

| Figure | 1 thread | 4 threads |
|---|---|---|
| Detailed routing iterations, violations after each | 1511, 156, 74, 0 | 1511, 156, 74, 0 |
| route_violations | 0 | 0 |
| wirelength_um | 19612 | 19612 |
| setup_slack_ns (slow corner) | 0.0953 | 0.0953 |
| hold_slack_ns (fast corner) | 0.0273 | 0.0273 |
| cell_count, area_um2 | 6605, 791 | 6605, 791 |
| Global routing, wall | 115 s | 44 s |
| Detailed routing, wall | 915 s | 265 s |
| Whole bench, wall and CPU | 1210 s, 1211 s | 488 s, 1251 s |

The stages before routing took 130 s and the final stage and both timing sessions about 45 s in each run. A third run, on the RTL and constraints of commit 6b3d9ac with four route threads, gave that commit's one-thread figures of the table under "Earlier runs" to the last printed digit, in 451 s.

## Controller size

The controller was made smaller (logic note, controller size), from 606 flip-flops, every one the kit's set/reset flop with a tie cell on its unused pin, to 433, of which 206 keep an asynchronous reset. Both figures below come from the bench on four route threads with the present constraints, before on the RTL of commit a138b01 and after on that of commit 2ef927f (development runs, each from synthesis in its own folder). The cell counts by kind were read from each final database with `report_cell_usage`.

| Figure | Before (a138b01) | After (2ef927f) |
|---|---|---|
| Flip-flops | 606 set/reset (DFFASRHQNx1) | 206 set/reset, 227 without reset (DFFHQx4, DFFLQx4) |
| Tie cells | 616 | 216 |
| cell_count (standard cells other than fill and tap) | 6605 | 5454 |
| area_um2, utilisation_pct | 791, 44 | 650, 42 |
| power_slow_mw, power_fast_mw (vectorless) | 0.930, 1.480 | 0.259, 0.399 |
| route_violations, iterations | 0 (1511, 156, 74, 0) | 0 (1125, 102, 93, 1, 1, 0) |
| wirelength_um | 19612 | 17870 |
| setup_slack_ns | 0.0953 (slow) | 0.0800 (slow) |
| hold_slack_ns | 0.0273 (fast) | 0.0221 (fast) |
| wall_s, cpu_s | 488, 1251 | 475, 1177 |

## Planted faults

`tests/faults/flow_early_rising.patch` writes the input delay of `early` without `-clock_fall`. The delay then counts from the rising edge of ref_clk, so the decision arrives 400 ps after the falling edge that retimes it, and setup fails on a path from a port to a flop that repair cannot shorten. The fault's flow therefore costs no more than the clean one. signoff plants it in every CI run and expects spec:setup_slack to fail. Timed by the bench's own timing script with the patched constraints on the routed design of the four-thread run under "Route threads", the path had -0.304 ns of setup slack at the slow corner and -0.345 ns at the fast one.

`tests/faults/flow_period_ns.patch` writes the reference period as 4, in ns, where the flow takes ps, so ref_clk runs at 4 ps. Repair then grows the design (7297 cells on the RTL of commit 32a373d), and its flow takes longer than the clean one, so it is planted only by `signoff run signoff/pll.toml --release`. In a development sign-off run on the RTL of commit 32a373d it was caught by spec:setup_slack at -2.2676 ns. Its run on commit 6b3d9ac, one thread, passed signoff's 60-minute time-out and was not judged. It has not been run with four route threads.

## Earlier runs

These figures come from flows on one thread with the two clocks declared asynchronous.

| Figure | RTL of commit 32a373d | RTL of commit 6b3d9ac |
|---|---|---|
| route_violations | 0, after four iterations (1108, 85, 84, 0) | 0, after four iterations (1377, 84, 28, 0) |
| setup_slack_ns | 0.0837 (slow) | 0.0966 (slow) |
| hold_slack_ns | 0.0262 (fast) | 0.0277 (fast) |
| power_slow_mw, power_fast_mw | 0.433, 0.681 | 0.499, 0.787 |
| cell_count | 5587 | 6654 |
| area_um2 | 668 | 799 |
| wall_s, cpu_s | 2284, 2269 | 2876, 2605 (sharing the machine with CI) |
| Run | development sign-off run | `make flow` on a clean clone |

The power is a vectorless estimate, with OpenSTA's default activity on the inputs, and is not a simulated workload. It moves far more than the logic does. The flow on the RTL of commit a138b01 gives 0.930 mW (slow) and 1.480 mW (fast), against 0.499 and 0.787 mW on that of 6b3d9ac, although only 21 lines of the sequencer and band search differ and the cell count fell by 49. The combinational part alone went from 0.180 to 0.604 mW at the slow corner. The same routed design gives the same power under either set of constraints, so the change is in how the default activity propagates through the new logic. The cause was not traced further. Commit ed55c52 shows the same, since its band search is proven equivalent to the one before, and yet the vectorless power went from 0.412 to 0.758 mW at the slow corner.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The flow's synthesis stopped with a syntax error at line 126 of `pll_counter.sv` (`return 13'd1 << clamped;`) | Yosys' own Verilog reader does not take a return statement that begins with a sized constant, which slang and Icarus read | SYNTH_HDL_FRONTEND = slang, the reader that `scripts/run_rtl_tests.sh` already uses |
| The flow took 38 minutes of wall time on one core, and its planted fault, a 4 ps reference period, ran it once more and grew the design, so both ran outside CI | Detailed routing took 29 of the 38 minutes on one thread, and every routing iteration rips up and reroutes every net, so a sparser or denser floorplan did not shorten it (five recorded attempts on the RTL of commit 32a373d: 25%, 30% and 60% utilisation, `-no_pin_access`, and a global routing layer adjustment that the flow did not take) | The route stage runs on four threads, and the fault in CI is a constraint slip whose flow costs no more than the clean one. The ns fault is planted at release only |
