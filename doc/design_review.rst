Design review
=============

The plan was reviewed against the specification before any circuit was designed. Each finding below was shown with a failing case, and the plan was fixed before work began. The last column names the test or run that covers the fix. Where that test comes with a later part of the design, the entry says so and the part stands on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - The trim let force_up raise vctl, the gate of a PMOS header, so up slowed the ring. The loop ran to a rail and the trim difference came out negative.
     - serious
     - up sinks current from vctl. One sign table runs from the PFD to the accumulator, and codes count up in frequency.
     - ``make sign`` (ten-cycle transistor run with +20 ps and -20 ps steps), and the lock rows at every corner, since a correction of the wrong sign cannot settle within 15 ps of zero from a 100 ps start. ``tb/tb_pll_trim.sv`` checks that counts in the wrong order, or equal, give pump code 63.
   * - DR-02
     - The integral gain fell from 8 to 1/16 LSB in one step, so relock took about 2 us and cold start 5.1 to 5.6 us, and the run-length lock test never passed.
     - serious
     - The gain halves at every sign change, one retiming flop, and lock is judged on the fine code's stability.
     - Icarus testbench of the integral path (halving sequence), and the model bench's cold-start and relock rows at every corner and both wire loads.
   * - DR-03
     - Nine binary fine bits could not meet overlap, fine step and range together, and wire load bent the binary weights at wire = 2.
     - serious
     - Ten fine bits whose weights stay exact at both wire loads (fine devices sized by fins on a driven net), 5.5% overlap and 0.045% step as sizing targets.
     - The oscillator bench's fine-step and overlap rows at every corner, both temperature ends and both wire loads.
   * - DR-04
     - The binary band search could end on a band that cannot reach the target, so the fine code saturated and the loop never locked.
     - serious
     - Count the neighbouring band and keep the nearer, and step the band on fine saturation in any acquisition.
     - The band search's neighbour count (``tb/tb_pll_sequencer.sv``), the logic bench case with the target 0.5% above the next band's mid-scale, and the model bench's cold starts. Cold starts over 32 divider phases at every N are swept by ``make cold-sweep`` outside CI (R-3).
   * - DR-05
     - Scaling the pump code by N or by the band ratio moved the bandwidth outside 7 to 13 MHz.
     - serious
     - The pump code is held on ratio changes and band steps.
     - The logic bench case that trims at N = 12 and moves DIVN to 20 and back with the pump code held, and the model bench's bandwidth and peaking rows, judged at every band and pump code that a trim or a lock of its runs reached.
   * - DR-06
     - The bandwidth was centred at 11.2 MHz, leaving 13% of margin.
     - serious
     - G = 0.21, which gives 9.6 MHz, and a pump step of 1 uA.
     - The model bench's bandwidth row at every corner. The trim aims at G = 0.21 (GainTarget 210 in ``rtl/pll_trim.sv``). The loop bench runs at G = 0.26 (about 12 MHz), inside the window, because it settles there well inside the lock test's window.
   * - DR-07
     - Loss of lock fired on a legal ratio change, and auto_recal then broke the relock row.
     - serious
     - Loss of lock is armed only while lock is declared, a DIVN write disarms it, and the run limit is 64.
     - The logic bench case that moves N from 16 to 17 and back in lock with auto_recal on (no loss of lock, no recalibration), ``tb/tb_pll_lock.sv``, and the model bench's relock row.
   * - DR-08
     - A DIVN write during the trim corrupted the pump code.
     - serious
     - A DIVN write during the band search or trim restarts the calibration.
     - The logic bench cases that write DIVN in the middle of the band search and of the trim.
   * - DR-09
     - The fabric was clocked during calibration, at up to 70% over its frequency.
     - serious
     - A glitch-free gate takes oe on the low phase of the ring clock, and oe rises only at lock.
     - ``make gate`` (oe toggled at seeded random phases, no pulse under 40% of the period), and the check in every logic bench cold start that oe stays low until lock is declared.
   * - DR-10
     - CI exceeded the 30-minute aim.
     - minor
     - The osc bench walks band edges and major carries only, and the loop run is 300 ns.
     - The CPU time that every bench prints, recorded in the block notes and the loop bench note, and the whole CI time in ``doc/ci_time.md``.
   * - DR-11
     - The tuning range missed 5.0 GHz at ss.
     - serious
     - A typical range of at least 2.25 to 7.3 GHz.
     - The oscillator bench's range rows at every corner, both temperature ends and both wire loads.
   * - DR-12
     - The loop resistor and the sampler dither exceeded their jitter shares.
     - minor
     - The budget carries the larger values.
     - The model bench's jitter row, with every source printed beside the total.

Second review
-------------

These cases were found by reading the plan, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - A write from N = 12 to 20 slips cycles. The gain halves to 1/16 LSB within about 15 cycles, the fine code stays within the lock tolerance, and lock is declared near 3.3 GHz.
     - serious
     - Lock is declared and held only while the divided-cycle count over a window matches the reference count within one, and a DIVN change of more than one reruns the band search.
     - ``tb/tb_pll_lock.sv`` (a count two off does not declare lock) and the logic bench case that moves N from 16 to 19 in lock and reruns the band search.
   * - DR-14
     - With div high for one prescaler cycle, a divided edge that leads by more than its high time is sampled low, so the sampler reports the wrong direction and the band steps away from the target.
     - serious
     - div is high for about half its period at every N, and the model samples the div waveform rather than the sign of the phase error.
     - The divider's ratio bench records the high time at every N: 34 to 39% of the period for N = 12 to 15 and 50 to 60% for N = 16 to 20 at tt, which tolerates a lead of at least 1.36 ns. The model samples the div waveform (``model/plant.py``). Cold starts over 32 divider phases at every N are swept by ``make cold-sweep`` outside CI (R-3). Relocks are run from one phase each (``model_div_waveform`` in ``signoff/pending``).
   * - DR-15
     - The PFD had no enable, so its pulses cancel about half the forced current during the pump trim and the trim doubles the pump code.
     - serious
     - The PFD has its own enable (en), which holds both flops reset, apart from the pump's en.
     - The PFD bench, and a forced pump point on transistors with ref and div running and the PFD disabled (``scripts/forced_point.py``, pump note), which moved the forced current by at most 0.006%.
   * - DR-16
     - The agreement figure, an RMS difference over the whole run divided by the initial step, passes a model whose loop gain is off by a factor of two.
     - serious
     - Divide the RMS difference by the RMS of the transistor response about its final value, both over the first 15 cycles.
     - The agreement rows, with the figure's arithmetic tested in ``tests/test_model_loop.py``.
   * - DR-17
     - The lock row passes with the integral path frozen, because the proportional path alone holds a constant phase offset.
     - serious
     - The loop run starts with a known fine-code offset and the integral path active, and lock also needs a final phase error within 15 ps of zero and sampler decisions of both signs in the last 40 cycles.
     - The loop bench's lock decision, with its unit tests in ``tests/test_measure.py``.
   * - DR-18
     - The swallow counter can load a mixture of old and new M and A bits at a ratio change, and divide by 28 once.
     - serious
     - M and A pass together through a handshake into registers clocked by the falling edge of div.
     - ``tb/tb_pll_ratio.sv`` (15 to 16 and back at swept phases, no mixed load), and ``benches/divider_skew.sp`` on transistors at tt and at ss with wire = 2: with the M and A bits 100 ps and 500 ps apart, loaded just after the falling edge of div, every divided cycle is 15 or 16 (divider note). Bits that straddle the terminal edge give one cycle of 12 or 19, which the registers on the falling edge of div prevent.


Review of the first closed loop and of the revised plan
--------------------------------------------------------

These cases were found from the first closed loops on transistors, DC sweeps of the bias and pump, and a reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-19
     - At ss and 125 C the sampler's evaluate node leaked up while ref was high, the hold node discharged, and every decision read div-lags, so the fine code ran away and ss never locked.
     - serious
     - rvt devices in the evaluate node's pull-up and a keeper on the hold node (sampler note).
     - The project's row ``sampler_sign`` (decisions at +20 and -20 ps read 2 ns after the edge, at -40 and 125 C at every corner, at most 0 wrong), and the lock rows at ss.
   * - DR-20
     - Band 0 at full fine load ran at 3.45 GHz at ff, above the 3.0 GHz limit.
     - serious
     - The range was moved and widened from the measured corner spread, with a fifth coarse bit (DR-28).
     - The oscillator bench's range, overlap and fine-step rows at every corner, both temperature ends and both wire loads.
   * - DR-21
     - The whole transistor loop cost 63 to 80 minutes of CPU a corner, and six runs took 84 of CI's 120 minutes.
     - serious
     - A 4 ps step with the settled figures compared against smaller steps, a start that settles well inside the lock window, codes taken from the corner's block fits with no open-loop runs of the whole core, and the sign run moved to ``make sign``.
     - The CPU time that the loop bench prints at every corner (loop bench note), the bench's 40-minute limit, and the whole CI time (``doc/ci_time.md``).
   * - DR-22
     - The pump DAC's current per code fell from 1.48 to 1.00 uA at ss and 125 C as the code rose, because its drain followed pgate.
     - serious
     - A cascoded DAC whose drain voltage is held by a common-gate device with a replica in the bias (pump note).
     - The project's rows ``pump_scaling`` and ``pump_scaling_2x`` (trim scaling error at most 2.5% over the codes the trim can choose, at every corner), and the model bench's bandwidth row after trim.
   * - DR-23
     - The logic retimed the sampler's decision on the rising edge of ref that changes it.
     - serious
     - The decision is retimed on the falling edge of ref, then registered on the rising edge, which keeps two cycles of latency.
     - ``tb/tb_pll_integral.sv`` (two-cycle latency, a decision on the falling edge), the logic bench case that checks the latency in lock against the model, and the flow's hold slack with the decision's input delay, which bench ``flow`` times in every CI run: 1.84 ns at the slow corner and 1.93 ns at the fast one in the clean-clone CI check of commit ed55c52 (flow note).
   * - DR-24
     - The ring drew 0.12 mW at 5 GHz against the 1.5 mW that its jitter share assumed.
     - minor
     - The ring's power was set with its range (DR-29), and the jitter is estimated by source.
     - The model bench's jitter row, with every source printed beside the total.
   * - DR-25
     - The fitted proportional gain of the first loop runs did not follow the pump code.
     - minor
     - The model takes Kv/f, R, C2 and the pump's current against code from block benches at the corner, and the loop bench compares it with the transistor run at the code in use.
     - The agreement rows at every corner and both wire loads. The loop bench note explains G at the code in use.
   * - DR-26
     - CI's time was counted as CPU over cores, and the mismatch bench was far over its share.
     - serious
     - The loop rows open the locked file so their runs start first, the mismatch bench is held to about 7 minutes of CPU a corner, and the sampler fault fails a short row.
     - The CPU time of every bench (block notes) and the whole CI time (``doc/ci_time.md``).
   * - DR-27
     - A confirming count at the chosen pump code would take cold start to 5.26 us, and the pump cannot be forced that far.
     - serious
     - No confirming count. The DAC is made linear instead (DR-22).
     - The project's pump scaling rows, and the model bench's cold-start row.
   * - DR-28
     - Sixteen bands could not give the range with 5% overlap at ss.
     - serious
     - 32 bands (band[4:0]) and a five-bit BAND field, with the band search of six counts.
     - The oscillator bench's rows at every corner, both temperature ends and both wire loads, and the logic bench's cold starts at N = 12, 16 and 20.
   * - DR-29
     - The jitter budget still assumed a 1.5 mW ring, and the ring was to be resized last.
     - serious
     - The ring's power was set with its range, five times the first ring's (0.47 mW at 5 GHz at tt), from a first jitter estimate at ss.
     - The model bench's jitter row at every corner and both wire loads.
   * - DR-30
     - The sampler-swap fault could not fail the static phase error row.
     - serious
     - The mismatch bench searches from the side where div lags, a seed inverted at the window's ends takes the window's end, and the fault fails the short row ``sampler_sign``.
     - The ``[[fault]]`` entry ``tests/faults/sampler_swapped.patch``, which must fail ``sampler_sign``, and the search's tests in ``tests/test_pfd_mismatch.py``.


Review of the changes built since
---------------------------------

The trim target for the 32-band ring, the ratio feed-forward, the release of pfd_en on the falling edge of ref, the response to a wrong-way trim and the loop bench's step and integration were worked through on the model and the logic (commit 6bb9fc1), with the fits of the 32-band ring at tt, ss and ff and at tt and ff at 125 C, and with short schematic runs of the DCO. The cases below are the faults it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - A change from N = 13 to 12 never relocked around the fits at 125 C (tt and ff). The divided edge led by more than div's high time at N = 12 before the feed-forward arrived, the sampler read the lead as a lag, and the loop settled 3.3% fast. Loss of lock is disarmed after a DIVN write, so the controller stayed in acquisition with no flag.
     - serious
     - A relock watchdog: 500 cycles of acquisition without lock after a DIVN write raise lol and start a band search (with trim under auto_recal).
     - ``tb/tb_pll_sequencer.sv`` (a plant that never relocks reaches the band search). No logic bench case, because no fit at 125 C is committed and the model plant at tt relocks. The feed-forward itself is still half the CALCFG band step, which is 114 to 457 LSB over the corners against the 1/N that a change needs (open, ``ratio_feed_forward`` in ``signoff/pending``).
   * - R-2
     - Two DIVN writes of one a few cycles apart (16, 17, 18) never relocked at tt, because each write was classified against the register's last value and a net change of two got one feed-forward and no band search.
     - serious
     - A write counts as a change of one only while lock is declared. Any other write reruns the band search without trim.
     - Logic bench case ``back_to_back_ratio`` (relock at 12 in 609 to 624 cycles) and ``tb/tb_pll_sequencer.sv``.
   * - R-3
     - Cold starts at ss over 27 divider phases took up to 1300 cycles (5.2 us) against the 5 us row, while the model bench's one phase a N gave 4.88 us.
     - serious
     - Acquisition after a band search starts the fine code between the search's last two counts and holds the accumulator for 8 cycles (commit 775440a, mended after the review below in commit cea15be). A sweep over 32 initial and 32 release phases at every N then gave at most 4.852 us on the tt, ss and ff fits with both wire loads, with no start left unlocked (model note).
     - ``make cold-sweep`` outside CI (``scripts/cold_sweep.py``, ``tests/test_cold_sweep.py``), and the start and hold checks of ``tb/tb_pll_sequencer.sv``. Relocks are still run from one phase each (``model_div_waveform`` in ``signoff/pending``).
   * - R-4
     - A wrong-way trim (up count at or below down count) gave pump code 63 and cal_done: G = -0.57 at tt with a reversed pump, an unstable loop, and G 0.5 to 0.64 (31 to 45 MHz) with equal counts.
     - serious
     - The trim is refused unless the up count beats the down count by 1/64 of their sum. The sequencer then sets cal_fail, turns the pump and PFD off and keeps oe low.
     - ``tb/tb_pll_trim.sv``, ``tb/tb_pll_sequencer.sv`` and the logic bench case ``trim_fails``.
   * - R-5
     - The logic bench's committed fit was the 16-band one, on which the trim chose a loop below 7 MHz.
     - minor
     - The fit of the 32-band ring at tt is committed.
     - The logic bench on ``tb/cocotb/model_fit_tt.json``.
   * - R-6
     - The trim's comment and the logic note still gave the first target and the first ring's bend.
     - minor
     - Rewritten from the 32-band figures.
     - Read.
   * - R-7
     - CALCFG took a trim window down to 4 cycles, where the counts give codes from 15 to 63.
     - minor
     - log2 W_t is raised to at least 8 where it is copied into the sequencer.
     - ``tb/tb_pll_sequencer.sv``.
   * - R-8
     - The loop bench's trapezoidal blend xmu = 0.4 ran the ring 0.86% fast (37 LSB), and 4 ps with pure trapezoidal integration runs it 0.10% slow, against 1 ps.
     - minor
     - The blend was removed. The phase probe measures the whole core's frequency at the run's own step and corrects the target code, and the 4 ps step is compared with a 2 ps run at tt in the loop bench note.
     - The loop bench note's step comparison, and the agreement rows.


Review of the cold-start change
-------------------------------

The change of commit 775440a (an interpolated fine start after the band search and an 8-cycle hold of the accumulator) was worked through by reading the RTL, with testbench plants of its own in Icarus, a unit bench of the band search against count tables, and sweeps of cold starts and ratio jumps around the ss fits. The cases below are the faults it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-9
     - The interpolated start was lost in every band search without a trim: locked at N = 16 and DIVN written to 13, the search formed 646 but the integral path was loaded with 512, because the search's mid-scale load came first in the sequencer. Around the ss fit with wire 2, 4 of 96 ratio jumps (13 to 15, 16 to 18, 18 to 20, 32 phases each) took 2066 to 2093 cycles and a second band search.
     - serious
     - The start-of-acquisition load is taken ahead of the search's mid-scale load (commit cea15be). The same jumps then relocked in 591 to 636 cycles, with no second search.
     - ``tb/tb_pll_sequencer.sv`` (17 to 12 in lock, a write of one before lock, the relock watchdog with and without auto_recal), and the logic bench case ``back_to_back_ratio``, which fails on the RTL of commit 54d37f0.
   * - R-10
     - A search that ended on an end band started at mid-scale: with the target 3% above band 31 at mid-scale, the start was 512 and lock came at fine 821.
     - minor
     - The search interpolates over the end band's two counts with 511 in place of the band step (commit cea15be). The start there is now 847.
     - ``tb/tb_pll_sequencer.sv`` (both end bands: 847 and 257).
   * - R-11
     - The tests checked the start only after a trim, with W_b = 64 and a band step of 430, and the logic bench checked neither the start nor the hold.
     - minor
     - Cases added for W_b = 128 with a band step of 1023, a band step of 0, both last counts below the target, and the searches above.
     - ``tb/tb_pll_sequencer.sv`` (27 cases) and the logic bench cases ``ratio_jump`` and ``back_to_back_ratio``.

A cold start that falls into the slipping state (the ring beyond the proportional path's reach) was never ended, because the relock watchdog was armed only by a DIVN write. No start of the sweeps since commit 775440a met it. Since commit cde9ada the watchdog is armed at every start of acquisition, so such a start raises lol 500 cycles into acquisition and searches again, covered by ``tb/tb_pll_sequencer.sv`` (a cold start that never locks, with and without auto_recal, and a normal cold start that must not be disturbed).

Review of the watchdog change
-----------------------------

The change of commit cde9ada (the relock watchdog armed at every start of acquisition) was worked through by reading the sequencer and with a testbench of its own around the sequence testbench's plant, including copies with the watchdog's limit moved to 210 to 213 cycles. The cases below are what it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-12
     - Under auto_recal, a DIVN write in the cycle that the watchdog expires raised lol but searched without a trim, because the ratio jump is taken ahead of the expiry. A loss of lock in the same cycle as a write behaves alike.
     - minor
     - Open. The next acquisition is watched, so the trim follows at worst one 500-cycle wait later.
     - ``watchdog_write_expiry`` in ``signoff/pending``.
   * - R-13
     - An acquisition that never locks is retried for ever: without auto_recal a band search every 920 cycles (3.7 us), with it a search and trim every 1460 cycles (5.8 us), with cal_fail never set.
     - minor
     - Kept, and stated in the datasheet and the bring-up guide: lol stays set and the search repeats until the loop locks or you clear CTRL.enable.
     - The reviewer's runs only. No testbench case counts the repeats.
   * - R-14
     - After a loss of lock without auto_recal, acquisition goes on unwatched, as the architecture asks, so a loop that never relocks then stays in state 4 with lol clear once you have cleared it.
     - minor
     - Kept, and stated in the datasheet and the bring-up guide: STATUS.lock is the flag to watch in that case.
     - The reviewer's runs only.

Review of the finished design
-----------------------------

The landed design was read as a whole before tape-out, and the findings below are those that the flow's move into CI repairs. The others of that review stand in the table of repairs below, each with the part that repairs it or the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-38
     - The flow routed on one thread (detailed routing 1763 of 2284 s) and ran outside CI, so its three rows and its planted fault were judged on no landing. The fault, a 4 ps reference period, grew the design to 7297 cells and ran past signoff's 60-minute time-out. Every one of the controller's 606 flip-flops was the kit's set/reset flop with its own tie cell.
     - serious
     - Bench ``flow`` is in ``signoff/pll.toml``, with the route stage on four threads. The fault in CI is the sampler decision's input delay without ``-clock_fall``, whose flow costs no more than the clean one, and the ns fault is planted at release only. Registers written before use lost their reset, the band search and the trim share one divider, and prdata is driven in the access phase.
     - The three flow rows and the planted fault in every CI run. The one and four thread runs compared in the flow note. Every logic testbench, the reset test and the logic bench, unchanged, on the smaller controller.
   * - DR-46
     - CI's time with the flow was estimated, not measured. signoff counts the flow as one worker, so three of its four route threads compete with the loop runs.
     - minor
     - The whole CI was timed on a clean clone with the flow in it.
     - The clean-clone CI time and each bench's cost in the CI time note.

Review of the smaller controller
--------------------------------

The change of commits f88264f to 043baa5 (606 to 433 flip-flops) was compared in Icarus with the RTL of commit a138b01, cycle by cycle on every output, STATUS field and count: random APB traffic, resets and plant changes over about 29.6 million half cycles, every unreset flop set to random values at power-up and at each reset, 7853 cold starts with one action placed on each cycle around the bias wait, the search, the trim, acquisition and lock, and the generic gate netlist from an unknown state. No output differed, and no unknown reached an output or STATUS. The cases below are what it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-15
     - With the pump reversed, a DIVN write whose pulse fell in the cycle that the refused trim ended restarted the calibration, which then locked with lock, cal_done and cal_fail all read as 1 until the next search. The same RTL at commit a138b01 did the same, so the change did not bring it.
     - minor
     - cal_fail is set only on entry to the failed state, so a restart in the same cycle keeps it clear.
     - ``tb/tb_pll_sequencer.sv``, case "a DIVN write as a refused trim ends", which sweeps the write over ten cycles, needs one to land in the cycle of the refusal, and fails on the RTL before the fix.
   * - R-16
     - The reset test reads the outputs at 21 points within about 330 cycles of the first release, so an unknown that first surfaced at the first trim, acquisition or lock would pass it. 227 flops now have no reset.
     - minor
     - None in the reset test. The side-by-side runs above found no unknown on any output through to lock.
     - ``reset_window`` in ``signoff/pending``.

Repairs of the finished design
------------------------------

The findings DR-31 to DR-48 of the review of the finished design, as they stand after the bias, pump and ring repairs. Figures of the whole loop come from the loop runs named in the loop bench note.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - 40 devices at l=40n, which the kit cannot draw (rule GATE.W.1): 11 in bias.sp, 22 in cp.sp, 7 in dco.sp.
     - serious
     - Every long device is a series stack of two 20 nm gates with a wired and loaded inner node, and the blocks were resized (bias, pump and DCO notes). The ring's stacks are lvt, because rvt stacks needed 1.55 times the power for the same top frequency.
     - ``tests/test_gate_length.py``, with no known miss. The pump rows, the bias start-up at every crossing, the osc bench at every corner, temperature end and wire load and its crossings, and the loop runs at every corner on the stacked blocks.
   * - DR-32
     - The fine code glitches at its major carries. The ss loop with wire 2 of commit c832528 crossed 639 to 640 and moved 15 ps in one cycle, and the tt loop with wire 1 on the steering pump dithered across 511 and 512 and missed the lock test (loop bench note).
     - serious
     - The fine bank's upper four bits are 15 equal units of 64 LSB, each loaded from a flop of the controller's own on the edge that loads the binary code, and every port drives an equal input inverter with 64 fins of gate behind it, so every code net arrives within a few ps (DCO note). The carry bench measures 0.54 to 1.21 LSB against the 0.5 LSB row, down from 3.9 to 14.1 LSB with an INVx1 in front of each unit. The residue depends on the ring's phase at the step, a charge kick through the varactors rather than skew.
     - Bench ``carry`` with rows ``carry_glitch`` and ``carry_glitch_2x`` at every corner, in ``signoff/pending`` while they miss. The tt loop run with its fine target on the 703/704 boundary, which locks and moves at most 0.95 ps at a crossing (loop bench note).
   * - DR-33, DR-34, DR-39, DR-40, DR-42 to DR-45
     - See the review.
     - serious, minor
     - Open. The loop model's bandwidth, peaking and relock work takes them.
     - ``review_findings`` in ``signoff/pending``.
   * - DR-35
     - A ratio change moves the fine code by half a band step, and the model clamps vctl at vcm ± 80 mV, a range no bench had measured.
     - serious
     - The pump's side is done: its DC bench finds where the up/down balance breaks by 2% at ss (125 C, 0.665 V), ff (-40 C) and both crossings with passives at the other end, with a fit of the balance between the edges (pump note). The range holds vcm ± 80 mV with at least 24 mV to spare. The model's use of it and the feed-forward come with the loop model's work.
     - ``benches/cp_dc.sp`` with ``scripts/pump.py --fit``. ``vctl_range`` and ``ratio_feed_forward`` in ``signoff/pending``.
   * - DR-36
     - The pump, switched at its sources, leaked into vctl between pulses (0.153 fC a cycle at ss with fast passives and wire 2), and up and dnb drove nothing.
     - serious
     - A steering pump: source and sink stay on, each current is steered into vctl or into a dummy node that a five-transistor buffer holds at vctl, and every PFD output drives one gate.
     - The pump's lock bench at tt, ss and ff with both wire loads, -0.0045 to -0.0067 fC a cycle, the spur rows and the whole loop at every corner (loop bench note).
   * - DR-37
     - Noise on vcm took 3.7 to 4.9 times the pump and bias share of the jitter budget.
     - serious
     - The vcm sinks take a filtered copy of the core's gate (10 MOhm, 2 pF, 8 kHz), precharged from a copy of the core's diode during the bias wait, and the reference leg runs at 20 uA. A 1 MOhm, 0.5 pF filter was tried and did not lower the estimate (bias note).
     - The jitter estimate by source before and after (bias note), 2.26 ps before and 0.52 ps after at tt, N = 20, 7 MHz. The bias start-up at every crossing, 15.7 to 34.8 ns. ``bias_vcm_noise`` in ``signoff/pending`` while the share stays above 0.5 ps.
   * - DR-38
     - Repaired with the flow's move into CI (above).
     - serious
     - See above.
     - See above.
   * - DR-41
     - See the review.
     - serious
     - Open. The record's own work takes it.
     - ``review_findings`` in ``signoff/pending``.
   * - DR-46
     - CI's time with the flow was estimated, and the stacked devices add to the loop runs.
     - minor
     - One loop corner (ff with wire 2) was timed on the stacked pump before the rest ran: 1113 s of CPU against 872 s before, while six other runs shared the machine (loop bench note). On the stacked ring the osc run takes 149 s at tt against 132 s, and the ff loop runs 1527 to 1547 s against the 1800 s cap with nine runs on the eight cores, and 1669 to 1712 s in the clean-clone CI check of commit 782888b. The clean-clone CI check is timed in the CI time note.
     - The CI time note.
   * - DR-47
     - The steering pump's timing and its dummy buffer could each spend the 0.4 fC spur budget.
     - minor
     - Every PFD output passes two stages, with a pass gate in place of the complement's first inverter and small cross-coupled inverters on each pair, and the pairs cross within 0.7 ps. The buffer's offset under ±20 mV a side of its pair is 35 to 37 mV, which leaves up to 0.10 fC a cycle at 3 sigma (pump note).
     - The pump's lock bench and ``scripts/pump.py --buffer`` at tt, ss and ff, and the spur rows of the loop.
   * - DR-48
     - The output gate's flop had no reset, and without an initial condition the first ring cycle gave a 0.70 V pulse on clk_out with oe low (714 mV in the gate test on commit 1edfd88).
     - serious
     - Both latches of the flop are reset once oe has been low for about 1.4 ns (an RC estimate, not measured), after the flop has already closed the gate, so the reset never cuts a pulse short.
     - ``scripts/outbuf_gate.py`` with no initial condition, failing on any clk_out level above 10% of vdd before oe rises, at tt, ss and ff, and the buffer bench at every corner and crossing (outbuf note).

Review of the ring repair
-------------------------

One reviewer who had no part in the ring's repair read the specification, the plan, DR-31 and DR-32, and the change (the ring, the code map, the controller's unit flops, the loop's code path, the carry bench and the model's fit), ran the carry bench at tt with wire 1, six short mismatch decks of its own on the DCO, and numpy copies of the fine-bank fit. It ran no loop, model or flow bench. Each finding below was read against the numbers it cites.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15-1
     - The carry bench gives 0.98 LSB at tt with wire 1 (191 to 192), against the 0.5 LSB row, and the plain step 0.29 LSB. The DCO note's 0.041 LSB was computed from code-net arrival times, not measured on the ring's phase.
     - serious
     - Open. The bench measures 0.54 to 1.21 LSB at every corner and wire load, and the residue depends on the ring's phase at the step (DR-32 above).
     - Bench ``carry``, with ``pll:spec:carry_glitch`` and ``pll:spec:carry_glitch_2x`` in ``signoff/pending``.
   * - R15-2
     - A 3-sigma offset (60 mV) on one unit's varactor took the 511 to 512 step from 1 to 20.8 LSB. Scaled linearly to every unit and bit at 20 mV a sigma, 45% of unit boundaries step backwards, and a backward step of 2 LSB or more holds one sign of phase error long enough to fire loss of lock.
     - serious
     - Open. A binary range wider than a unit and its mismatch, with the controller moving a unit only when the binary code leaves a window, and varactors built from small cells.
     - ``fine_unit_mismatch`` in ``signoff/pending``. No bench draws mismatch on the varactors yet.
   * - R15-3
     - The unit outputs had no output delay in the flow's constraints, and nothing bounds the skew among the 21 code ports, which the carry and loop benches switch at once.
     - serious
     - The flow's constraints give ``fine_unit[*]`` the codes' 20% output budget (flow note). The flow note reports the units arriving 517 to 557 ps after the reference edge at the slow corner, a spread that would move the phase by up to 0.64 LSB at a carry (64 LSB times 40 ps over 4 ns), and no check bounds it.
     - The flow in CI for the budget. ``code_port_skew`` in ``signoff/pending`` for the spread.
   * - R15-4
     - The model's fine map held bits 6 to 9 as binary weights with knots at 255, 511, 512 and 767 only, and on a curve whose steps grow 36% along the code it missed by up to 8.8 LSB and put -7.8 LSB steps at 255/256 and 767/768.
     - serious
     - The fit takes knots on both sides of every unit boundary, so each unit's weight and the curvature are measured, and the held-back checks moved to 100 and 900.
     - ``tests/test_model_fit.py``, which holds that curve within one LSB at every code with every step rising. The model bench at every corner on the ring.
   * - R15-5
     - The carry bench's plain step reads 0.07 to 0.29 LSB, each step lands at one ring phase, and the figure is absolute rather than against the plain step.
     - minor
     - Open. The figure stays absolute, as the row is written, and the plain step is printed beside it.
     - The carry bench note.
   * - R15-6
     - With Kv/f at 1.38 to 1.46 per V when cold, G = 0.21 needs 13 to 15 uA, where a 1 uA DAC step is 3.3 to 3.8% of G against the 2.5% share of the bandwidth budget.
     - minor
     - Open. The loop model's bandwidth work takes it with the trim's rounding.
     - ``trim_step_cold`` in ``signoff/pending``.

