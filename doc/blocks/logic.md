# Logic

The controller `pll_ctrl` holds the APB register block, the start-up sequencer, the frequency counter, the integral path and the lock detector. It runs on the 250 MHz reference clock, except for the frequency counter and the divider's M and A registers, which run on the falling edge of div. Every flop that could reach an output or steer the sequence before it is first loaded has an asynchronous reset to a constant, and reset is released on the second clock edge of its own domain. Registers that are always loaded or cleared before they are read have no reset (see controller size). The design is plain synthesisable SystemVerilog, one module a file, and `rtl/pll_ctrl.f` lists the files in compile order.

| File | Module | Function |
|---|---|---|
| pll_ctrl.sv | pll_ctrl | Top level, the two reset synchronisers and `oe = oe_locked or CTRL.force_oe` |
| pll_regs.sv | pll_regs | APB register block |
| pll_sequencer.sv | pll_sequencer | State machine, codes, enables, band steps, oe, calibration flags |
| pll_band_search.sv | pll_band_search | Binary band search, neighbour count and end-of-range counts |
| pll_trim.sv | pll_trim | Forced pump points, the pump code division, and the divider that the band search borrows |
| pll_lock.sv | pll_lock | Lock declaration and loss of lock |
| pll_counter.sv | pll_counter | Divided cycles over a window of reference cycles |
| pll_ratio.sv | pll_ratio | DIVN to M and A handshake into the div domain |
| pll_integral.sv | pll_integral | Accumulator, gain halving and sigma-delta modulator |
| pll_sync.sv, pll_reset_sync.sv | pll_sync, pll_reset_sync | Two-flop synchroniser and reset release |
| pll_integral_cosim.sv | pll_integral_cosim | Integral path alone with vector ports, for `d_cosim` in the loop bench |

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | Reference clock, 250 MHz |
| rst_n | in | 1 | Asynchronous reset, active low, released synchronously inside |
| psel, penable, pwrite | in | 1 each | APB |
| paddr | in | 8 | APB byte address |
| pwdata | in | 32 | APB write data |
| prdata | out | 32 | APB read data |
| pready | out | 1 | Always high, no wait states |
| pslverr | out | 1 | High in the access phase of a rejected transfer |
| early | in | 1 | Sampler decision, high when div leads |
| div | in | 1 | Divided clock |
| bias_en, osc_en | out | 1 each | Bias and ring enables |
| pfd_en | out | 1 | PFD enable, low holds both flops reset. It changes on the falling edge of ref |
| cp_en | out | 1 | Pump enable |
| force_up, force_dn | out | 1 each | Pump forced for the trim (up sinks from vctl, so the ring speeds up) |
| band | out | 5 | Coarse code, higher is faster. With a 16-band DCO band[4] is left unconnected |
| fine | out | 10 | Fine code from the modulator, higher is faster. The DCO takes fine[5:0], and fine[9:6] is left for observation |
| fine_unit | out | 15 | The DCO's 15 equal fine units (DR-32). Unit k is high while fine[9:6] is above k |
| icp | out | 6 | Pump code, Icp = icp x 1 uA |
| m, a | out | 3, 2 | Program and swallow counts, N = 4 m + a |
| oe | out | 1 | Output enable of the clock buffer |
| lock | out | 1 | Lock declared |

## Registers

Every register is 32 bits wide at a word address. Bits not listed read 0 and ignore writes.

| Offset | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0x00 | CTRL | 0 enable, 1 auto_recal, 2 manual, 3 force_oe | 0 | read and write |
| 0x04 | DIVN | 4:0 n | 16 | read and write, 12 to 20 |
| 0x08 | STATUS | 0 lock, 1 lol, 2 cal_done, 3 cal_fail, 4 fine_sat, 11:8 state | 0 | read, lol is write 1 to clear |
| 0x0C | BAND | 4:0 band in use | 16 | read, write with CTRL.manual |
| 0x10 | FINE | 9:0 integer fine code in use | 512 | read, write with CTRL.manual |
| 0x14 | ICP | 5:0 pump code in use | 21 | read, write with CTRL.manual |
| 0x18 | CALCFG | 3:0 log2 W_b, 7:4 log2 W_t, 25:16 band step in fine LSBs | 6, 8, 256 | read and write |
| 0x1C | LOOPCFG | 2:0 ki while acquiring, 6:4 ki in lock, 11:8 log2 lock window, 15:12 lock tolerance | 0, 7, 6, 2 | read and write |
| 0x20 | COUNT | 15:0 last count of any window | 0 | read |
| 0x24 | TRIMUP | 15:0 count with the pump forced up | 0 | read |
| 0x28 | TRIMDN | 15:0 count with the pump forced down | 0 | read |

The two ki fields are right shifts of 8 LSB a cycle, so 0 is 8 LSB and 7 is 1/16 LSB. The log2 fields are clamped to 2..12 when they are taken, and log2 W_t is raised to at least 8, because shorter trim windows leave the count difference within a few counts of its quantisation (the code spread over 15 to 63 at W_t = 32). CALCFG reads back the value written. PSLVERR answers a DIVN write of any 32-bit value outside 12 to 20 (that value is not taken) and any transfer to an address outside the map or off a word boundary (a read of such an address returns 0). Writes to STATUS other than the lol bit, and to COUNT, TRIMUP and TRIMDN, are ignored without an error. Read data is driven from the registers in the access phase, so a read returns the value at the end of the transfer, and prdata reads 0 outside the access phase of a read.

The STATUS state field reads 0 off, 1 bias wait, 2 band search, 3 trim, 4 acquisition, 5 locked, 6 calibration failed and 7 manual. STATUS.lol is set by a loss of lock and by an acquisition that has not locked 500 cycles after it began or after a DIVN write (see loss of lock). State 4 with cal_done set and lock low therefore lasts at most 500 cycles before a new band search, unless a loss of lock without auto_recal has already set lol. A lol that is set again after you clear it means that the acquisitions keep failing.

CALCFG and LOOPCFG are copied into the sequencer at the start of every band search, so a write takes effect at the next calibration. Set the band step from the DCO's measured band step before you enable the PLL. Its reset value of 256 LSB is a placeholder.

## Start-up

To start the PLL you write CALCFG and DIVN, then set CTRL.enable. The sequencer then runs the following steps.

1. Bias wait. bias_en rises and the sequencer waits 25 cycles (100 ns).
2. Band search. osc_en rises, the PFD and the pump stay off so that vctl rests at vcm, and the fine code is 512. The search first waits until the new M and A have reached the divider (at most 63 cycles, so a stopped divider cannot hang it). Each count then takes one settling cycle (three for the first, which follows the load of fine code 512), a window of W_b cycles and the return of the result. A binary search over the five band bits keeps every trial band whose count is at most W_b. The band next to the last trial band, on the side of the target, is counted next, and the band whose count is nearer W_b is kept (a tie keeps the trial band). Six counts are the rule. A five-cycle division then finds where the target lies between the last two counts (see acquisition). It runs in the trim's divider, which is idle during the search.
3. Trim. The pump is enabled at code 6 with the PFD off and force_up high. After 3 settling cycles the divided cycles are counted over W_t. Once that result has returned, force_dn replaces force_up, and the count is repeated after 3 more settling cycles. The pump code is then set by an eight-cycle division, or the calibration fails when the counts are refused (see below).
4. Acquisition. The PFD and the pump (at the trimmed code) are enabled and cal_done is set. The integral path starts at the acquisition gain from the fine code 512 + S (W_b - c) / |c' - c|, where c is the kept band's count, c' the other of the last two counts and S the CALCFG band step. The fraction is formed in steps of 1/32 rounded down and clamped to half a band step, and a count equal to W_b or two equal counts give 512. At an end band the two counts are that band at mid-scale (c) and at its end code (c'), and 511 takes the place of S and of the clamp (see below). Every band search sets this start, with or without a trim after it. The accumulator then holds for 8 cycles (localparam AcquireHold of `pll_sequencer`), so that the PFD pulls in the phase before any decision is taken. pfd_en passes a flop on the falling edge of ref, so the PFD is released half a period away from the reference edges and takes the nearer divided edge as its first (see the design failures).
5. Lock. Lock is declared, and oe rises, once the gain has reached its lock value and the integer fine code has stayed within the lock tolerance of one value for a whole lock window, provided that the last counting window matched its length within one. Counting windows of the lock length run back to back in acquisition.

The trim sets the code from G_cal = (up - down) / (up + down), which is Icp R Kv/f at code 6. It equals (up - down) / (2 x count) with count taken as the mean of the two counts, so the spread of the ring's speed at the calibration point cancels:

code = round(6 x 0.22 / G_cal), clamped to 1..63

The forced points lie about 60 mV either side of vcm. Over that span the 32-band ring's frequency is close to linear in vctl, and with the cascoded pump DAC the current per code hardly changes from code 6 to the trimmed code, so G_cal reads 0.98 times the loop's small-signal G at tt and ff and 0.92 at ss. These factors come from the model bench's trims around the fits of the 32-band ring, which chose pump codes 33 at tt and ff and 38 to 41 at ss with the first target of 0.294, where G = 0.21 needs codes 23 and 26. The RTL holds the target as 6 x 225/1024 = 1.3184 (parameter GainTarget of `pll_trim`), and it rounds halves up. It sets G near 0.22 at tt and ff and 0.24 at ss, which puts the bandwidth at 9.5 to 12.1 MHz over the three corners. A target of 210 gave 8.6 to 11.2 MHz but relocks of up to 0.996 us, at the edge of the 1 us row (see the model note). The trim refuses its counts unless the up count exceeds the down count by at least 1/64 of their sum, which is 8 counts at the default W_t of 256. A working pump gives about 27 there, with 2 counts of quantisation, and a difference below the floor would give more than code 63 anyway. Equal counts mean a pump with no gain, and an up count below the down count means a loop of the wrong sign. At tt the old clamp to code 63 gave G = -0.57 (an unstable loop) for a reversed pump, and G = 0.5 to 0.64 for equal counts. A refused trim fails the calibration like a failed band search (below), and the pump code stays at 6. Otherwise the pump code is held through ratio changes and band steps, and only a new trim changes it.

A count at an end of the range is added where the target lies beyond the end band. When the last trial band is 31 and it counted at or below W_b, the sixth count is band 31 again with fine code 1023. When the nearer band is 0 and it counted above W_b, a seventh count takes band 0 with fine code 0. These counts settle for 3 cycles, because a new fine code passes two registers on its way out. When the end count reaches the target, the five-cycle division interpolates between the two counts of the end band, so acquisition starts at 512 + 511 (W_b - c) / (c' - c) at the top and 512 - 511 (c - W_b) / (c - c') at the bottom. With the target 3% above band 31 in `tb_pll_sequencer` (counts 62 and 65) the start is 847, where the loop settles near 821. If the target is still beyond the count, the search has found no band: cal_fail is set, the state reads 6, the pump and the PFD stay off, oe stays low and lock is never declared. The ring keeps running at the last band, so you can read COUNT. A refused trim ends in the same state, with TRIMUP and TRIMDN holding its counts. The failed state ends when you clear CTRL.enable or write DIVN, which starts a new calibration with trim.

The timing below was measured in `tb_pll_sequencer` (at commit 775440a) at N = 16, with the target 0.5% above band 9 at mid-scale, a band step of 4.3%, a fine LSB of 0.01% and G = icp x 0.01. That plant is the testbench's own, not the model.

| Step | Cycles, measured | Plan |
|---|---|---|
| CTRL write to bias_en | 2 | |
| Bias wait | 25 | 25 |
| Band search, six counts, with the ratio handshake and the division | 424 | 432 (6 x 72) |
| Band search with the seventh count | 493 at commit cea15be, 487 before | |
| Trim | 537 | 528 (2 x 264) |
| CTRL write to acquisition | 988 (3.95 us) | 985 (3.94 us) |
| Acquisition to lock declared | 212 (0.85 us) | 137 (0.55 us), without a lock window |

Lock cannot be declared earlier than one lock window (64 cycles, 0.26 us) after the gain reaches 1/16 LSB. The trim counts of the run were 270 and 239, which give code 22 in this plant, whose proportional path is linear (G = icp x 0.01). Its last two band counts were 63 and 67, so acquisition started at fine code 619, where the target lies at 562. A count's quantisation of one in 64 is 160 LSB in this plant, which is why the start missed by more than mid-scale would have, and why acquisition took 212 cycles against 193 at commit 2b6b045. The plan's cold-start budget of 4.49 us ends with the acquisition and holds no lock window.

## Cold start over divider phases

Proposal for the second attempt, written before the RTL changes. At ss the bands lie about 9.6% apart, so the ring at mid-scale in the kept band can be up to 6% off its target once the counts' quantisation is added (a tie of 3 counts at N = 15 keeps band 29, whose mid-scale runs 6.0% fast). That is beyond what the proportional path can hold at ss. The phase slips from the first cycle of acquisition, leads beyond div's high time read as lags (DR-14), and the integral path then settles into a slipping state 4.6% fast that never locks (one start in 32 at N = 15, two with the first attempt's hold). The change starts the fine code where the band search's last two counts put the target, by linear interpolation between the kept band and its neighbour, instead of at mid-scale. With c the kept band's count, c' the neighbour's and S the CALCFG band step, the start is 512 + S (W_b - c) / |c' - c|, clamped to half a band step either side. The quotient is formed in five cycles by a restoring division after the neighbour count, so the search takes five cycles longer. The trim still runs at mid-scale, the counts and their windows are unchanged, and the hold of the first attempt is kept.

Proposal for the first attempt, written before the RTL changes. The sweep of cold starts over divider phases (`make cold-sweep`, model note) missed the 5 us row at ss, with 1277 cycles (5.11 us) at N = 17 in the part then run (the whole sweep later gave 1298 cycles at N = 19 and one start that never locked), and the traces show why. Acquisition begins with the decision left over from the trim, and the PFD then pulls in a phase error of up to half a reference period, so the first sampler decisions follow the phase transient rather than the frequency error. Each change of sign halves the gain, so the fine code is down to 4 or 2 LSB a cycle before it has moved toward its target, and the slew of 200 to 400 LSB that follows takes 100 to 140 cycles. The change holds the integral path for a few cycles (AcquireHold, a localparam of `pll_sequencer`) each time acquisition begins after a band search. The accumulator and the gain are held, and the restart has already cleared the decision history, so neither the trim's stale decision nor the phase transient counts as a sign change. The proportional path pulls in the phase alone during the hold. Relocks after a change of one, band steps and the lock detector are unchanged, and so are the lock window and tolerance, W_b and W_t.

Result of the first attempt (AcquireHold = 8), from `scripts/cold_sweep.py --ratios 15,17` on a copy of commit 2e8deb5 with the change, on the ss fit. The worst start that locked fell from 1261 to 1219 cycles at N = 15 and from 1277 to 1209 cycles at N = 17, and acquisition took 140 to 157 cycles where it had taken 132 to 216. At N = 15 two of the 32 starts never locked, where one had before, so the attempt failed the row on its own. In both the ring was about 6% fast at mid-scale, and during the hold the phase lead grew by about 20 ps a cycle, because the proportional path could not hold that error (the model note's sweep section has the traces' run).

Result of the second attempt (the interpolated start with the hold of the first), commit 775440a. On a copy with the change, `scripts/cold_sweep.py --ratios 15,17` on the ss fit gave no unlocked start and a worst of 1209 cycles. The whole sweep (`scripts/cold_sweep.py --phases 32` on six fits, model note) then gave the figures below, and the change was kept. The band search takes 6 cycles longer (424 against 418 cycles in `tb_pll_sequencer`). In the testbench's own plant, whose count quantisation is 160 LSB, the interpolated start missed by 57 LSB where mid-scale would have missed by 50, and acquisition took 212 cycles against 193. The synthesis check's generic cell count rose from 4503 to 5272, most of it the division's registers and arithmetic.

| Fit | Worst cold start before, 288 starts | After | Unlocked before, after |
|---|---|---|---|
| tt (committed fit) | 4.836 us | 4.780 us | 0, 0 |
| ss | never locked (slowest that locked 5.192 us) | 4.852 us | 1, 0 |
| ss, wire 2 | never locked (slowest that locked 4.992 us) | 4.836 us | 8, 0 |
| ff | 4.784 us | 4.760 us | 0, 0 |
| ff, wire 2 | 4.844 us | 4.784 us | 0, 0 |
| tt, wire 2 (fit of commit 775440a) | not run | 4.788 us | not run, 0 |

Before the change was kept these checks were run: `bash scripts/run_rtl_tests.sh build/rtl` passed 71 cases (tb_pll_sequencer 23, with the new checks of the start and the hold) with no lint warning and no latch, `scripts/reset_bench.py` gave unknown_outputs 0 at 21 points, `pytest -q tests` passed 308 tests, and `signoff sim signoff/pll.toml logic --corner tt` passed its 15 cases (cpu_s 51.7). The model bench (`signoff sim signoff/pll.toml model` at tt, ss and ff, both wire loads each) met every row of the model, the stretch row aside, and its relocks did not move (model note, cold starts over divider phases).

No third attempt was needed. The worst start now leaves 3% of the row, at ss with the PFD released half a period from the divided edge on the side opposite the frequency error. With commit 775440a a start that never locked could still not end itself, because the relock watchdog was armed only by a DIVN write. No sweep start met that state after the change. Since commit cde9ada the watchdog is armed at every start of acquisition, so such a start raises lol 500 cycles into acquisition and searches the bands again (see loss of lock).

### Searches without trim and end bands

Two gaps in commit 775440a were found by reading the RTL after the sweep. First, a band search that goes straight to acquisition (a change of N by more than one, any DIVN write before lock, or the relock watchdog without auto_recal) started at mid-scale. The search raises its mid-scale load on the same edge as done, and the sequencer gave that load precedence over the start of acquisition. In `tb_pll_sequencer` a change from 17 to 12 in lock counted 66 and 63 and should have started at 646, and a change of one before lock counted 65 and 63 and should have started at 297, but both started at 512. Second, a search that ended on band 31 or band 0 after its end count started at mid-scale, because only the neighbour count led to the division. With the target 3% above band 31 the counts were 62 and 65 and the loop settles near 821.

Both are fixed in commit cea15be. The start of acquisition now takes precedence over the search's load, and an end count that reaches the target goes through the same division, over the 511 codes between mid-scale and the end code. The search with an end count takes 6 cycles longer (493 against 487 cycles in `tb_pll_sequencer`). `tb_pll_sequencer` now checks the start after every kind of search (27 cases), and on the RTL of commit 775440a five of them fail: both end bands, 17 to 12, the writes before lock and 17 to 13, and the relock watchdog without auto_recal. The case with both last counts below the target passes on both, since that path did not change. The logic bench's cases ratio_jump and back_to_back_ratio check the start and the hold around the model too. In ratio_jump the search at N = 19 counts 64 and gives 512 either way, and back_to_back_ratio fails on the old controller (results below).

Ratio jumps around the model on the ss fit with wire 2 show the effect of the first gap. The runs used a cocotb module outside the repository that locks at the first N from 32 divider phases (seed 1 + N), writes the second N, places the divider at 32 release phases as the cold-start sweep does, and waits up to 2500 cycles for lock (one process, each run's CPU below).

| Jump | Relock, commit 775440a | Relock, commit cea15be |
|---|---|---|
| 13 to 15 | 630 to 2066 cycles, 2 of 32 searched the bands again | 591 to 633 cycles |
| 16 to 18 | 640 to 2093 cycles, 1 of 32 searched again | 619 to 636 cycles |
| 18 to 20 | 625 to 2091 cycles, 1 of 32 searched again | 619 to 633 cycles |
| CPU | 451 s | 443 s |

With commit 775440a every jump began acquisition at mid-scale. In the four slow ones the loop had not locked 500 cycles after the write, so the relock watchdog raised lol and the bands were searched again. Their traces were not read. With the fix every jump started from its interpolated code (288 for 13 to 15 and 624 for 16 to 18, and 575 for 18 to 20, which now ends on band 31 at the top) and none searched again.

The cold-start sweep was run again with the controller of commit cea15be on the ss fits (`scripts/cold_sweep.py --phases 32 --jobs 2`, 850 and 893 s of CPU). At ss every start at N = 12 to 19 took the same number of cycles as with commit 775440a. At N = 20 thirty of the 32 starts end on band 31 with a count of exactly 64, which still gives 512, the other two now start at 575, and the worst there is 1199 cycles against 1198. At ss with wire 2 every start at N = 20 ends on band 31 and now starts at 575 to 639 instead of 512, and the slowest start there fell from 1209 to 1200 cycles. The worst of that fit is now 1201 cycles (4.804 us) at N = 17, and acquisition took 94 to 138 cycles against 95 to 146. No start of either fit was unlocked or over 5 us. The model bench at ss (`signoff sim signoff/pll.toml model --corner ss -j 2`, commit cea15be) met every row of the model, the stretch row aside, with the same figures as at commit 775440a except the cold start at ss with wire 2, 4.768 us against 4.796 us (model note).

## Ratio changes

The DIVN value passes to m and a through a handshake (DR-18). The pair is held on the reference side while a request toggle crosses into the div domain through two flops on the falling edge of div. Both fields then load on one falling edge of div, and an acknowledge toggle returns through two flops on ref. The swallow counter reads m and a at its terminal count, just ahead of the rising edge of div, so the fields have been steady for the low time of div less the terminal edge's lead, at least 7.94 input cycles at every N (1.59 ns at 5 GHz, divider note). A write that arrives while a pair is in flight is sent once the acknowledge returns. The handshake needs a running div, so a write made while the ring is off completes once the band search starts.

| State when DIVN is written | Effect |
|---|---|
| Off, bias wait, manual | The value is taken and reaches m and a once div runs |
| Band search, trim | The calibration restarts from the band search with the new N (DR-08) |
| Locked, N changed by one or not at all | Lock is dropped and loss of lock disarmed. The pump code, band and oe are held. The integral gain restarts at its acquisition value once the handshake has ended and 4 more cycles have passed, so that decisions on the new ratio reach the accumulator first. At that restart the fine code moves by half the CALCFG band step in the direction of the change (up for a larger N), clamped to 0..1023 |
| Locked, N changed by more than one, or acquisition before lock with any value | A band search runs again without a trim, holding the pump code (DR-05, DR-13), and acquisition starts from the interpolated fine code as after a cold start. oe stays low until lock |
| Calibration failed | A new calibration with trim starts |

A write is classified against the ratio of the last lock only while lock is declared. Two changes of one a few cycles apart (16 to 17 to 18) therefore search the bands for the second ratio, which around the model at tt takes about 620 cycles to lock. Before, the second write was judged against the first, got one half-band feed-forward for a net change of two, and never locked again.

Whenever the fine code saturates in acquisition, the band steps by one toward the target and the fine code moves by the CALCFG band step the other way, clamped to 0..1023. Both codes change on the same edge, the integral gain restarts at its acquisition value, and further saturation is ignored for 3 cycles. When no band is left, the saturation shows in STATUS.fine_sat and, while lock is declared, is a loss of lock.

In the testbench plant a change from N = 16 to 17 in lock stepped band 9 to 10 and declared lock again 244 cycles after the write, with no band search and no loss of lock (commit 2b6b045). Around the model at tt the same change takes 218 cycles (model note).

## Loss of lock

Loss of lock is armed only while lock is declared (DR-07). It fires on a run of 64 equal decisions, on a saturated fine code with no band left, and on a counting window that misses its length by more than one (DR-13). It lowers lock and oe and sets the sticky STATUS.lol. With CTRL.auto_recal set, a new calibration with trim starts. Without it, acquisition goes on, and lock can be declared again with fresh evidence, which raises oe again. A DIVN write drops lock without firing loss of lock and disarms it until lock is declared again.

Before lock, a relock watchdog takes its place. It is armed at every start of acquisition, which follows a cold start's calibration, a recalibration after loss of lock or a band search after a DIVN write, and by a DIVN write in lock. It counts the cycles spent in acquisition without lock. When it reaches 500 (2 us, twice the relock budget), lol is raised as for a loss of lock and the bands are searched again, with a trim when CTRL.auto_recal is set and without one otherwise. The acquisition after that search is watched again. A declared lock, a cleared CTRL.enable or manual mode disarms it, and each further write restarts the count. A loss of lock without auto_recal leaves acquisition running with the watchdog disarmed, because lol is already set.

Up to commit 75ec3f6 only a DIVN write armed the watchdog, so a cold start whose acquisition never locked stayed there with no flag. The slipping state of the cold-start sweep is such a case, with the ring beyond the proportional path's reach at ss (see cold start over divider phases). A cold start reaches acquisition about 1000 cycles after the CTRL write (988 in `tb_pll_sequencer`), so a start that the watchdog ends has already missed the 5 us row, and no cold start that meets the row is changed. The sweep of commit cea15be on the ss fit with wire 2 spent 94 to 138 cycles in acquisition before the lock window of 64, well inside the 500.

## Other modes

With CTRL.manual set, the sequencer goes to the manual state after the bias wait, or at once from any other running state. Bias, ring, PFD and pump are enabled, the codes come from BAND, FINE and ICP, the integral path holds its code, and lock is never declared. Clearing CTRL.manual starts a calibration with trim.

CTRL.force_oe raises oe in any state. Clearing CTRL.enable turns every enable off at the next cycle and drops lock and oe, and the codes keep their values.

## Frequency counter

The counter opens a gate on ref for exactly 2^log2 cycles. The gate crosses into the div domain through two flops, and divided cycles are counted on the falling edge of div while the synchronised gate is high. Because both edges of the gate pass the same two flops, the count is within one of the divided cycles in the window. The div side closes the window on the edge that takes the gate's fall and toggles a flag, and the count then holds until the next window clears it. The flag returns through two flops on ref, and the count is read in the cycle the flag arrives, by which time it has been steady for two reference cycles. A result that has not returned 32 cycles after the gate closed reads 0, so a stopped ring gives zero counts and a failed band search. The sequencer aborts a window in flight when it changes state, and the counter then waits for that window's flag before it opens a new one.

## Integral path

The integral path turns the sampler's decisions into the DCO fine code. It contains a retiming stage for `early`, a 16-bit accumulator (10 integer and 6 fractional bits) whose gain halves at every sign change of the decisions (DR-02), and a first-order sigma-delta modulator that dithers the fine LSB with the fraction.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | Reference clock |
| rst_n | in | 1 | Asynchronous reset, active low, released synchronously to clk |
| enable | in | 1 | The accumulator steps while high. While low the code and the gain hold, and the modulator keeps dithering |
| early | in | 1 | Sampler decision. 1 (div leads) steps the code down, 0 steps it up |
| fine_init | in | 10 | Code loaded in reset and on restart |
| ki_start | in | 3 | Gain after reset or restart, as a right shift of 8 LSB |
| ki_floor | in | 3 | Lock gain, the shift at which the halving stops (7 is 1/16 LSB) |
| restart | in | 1 | One-cycle pulse that loads fine_init and sets the gain back to ki_start |
| fine | out | 10 | Dithered code, binary |
| fine_unit | out | 15 | Thermometer of fine[9:6], one flop a unit |
| fine_int | out | 10 | Integer part of the accumulator |
| ki_lock | out | 1 | High while the gain shift is at or past ki_floor |
| fine_sat | out | 1 | High after an update that was clipped at 0 or at 1023 + 63/64 |
| decision | out | 1 | The retimed decision that the accumulator takes next |

`early` is taken on the falling edge of ref, which leaves about 2 ns of setup and hold from the edge that moves it whatever insertion delay the clock tree adds (DR-23). It then passes one register on the rising edge, so a decision made at rising edge k moves the accumulator at edge k+2, the latency that the loop design assumes. A decision that changes after the falling edge waits one more cycle. The gain is kept in units of 1/64 LSB and starts at 512 >> ki_start. Every sign change of the retimed decisions halves it until the shift reaches ki_floor, so the sequence from a cold start is 8, 4, 2, 1, 1/2, 1/4, 1/8 and 1/16 LSB. The step taken on the edge that sees a sign change already uses the halved gain. The first decision after reset or restart never counts as a change.

The accumulator saturates at 0 and at 65535 and never wraps. The modulator adds the fraction to its error register on every edge, and its carry is added to the integer part to form `fine`. With a held code the sum of `fine` over 64 cycles equals the accumulator in units of 1/64 LSB. At an integer part of 1023 with the carry set, `fine` holds 1023 instead of wrapping. In reset the gain, the decision flags and fine_sat take a constant. The accumulator, the modulator's error and the dithered code have no reset, and `fine` and `fine_int` show `fine_init` through a multiplexer until the first edge after release loads them.

The DCO's fine bank takes the upper four bits of the code as 15 equal units and the lower six bits in binary (DR-32). Each unit has a flop of its own, loaded on the same edge as the binary code with the thermometer of the next code's top four bits, so no decoder follows the flops. A carry such as 511 to 512 therefore moves unit 7 and bits 0 to 5 and nothing else. `fine_unit` shows the thermometer of `fine_init` through the same multiplexer as `fine` until the first edge loads it. Unit 7 loads the same value as fine[9], and synthesis would merge the two flops, so the flow keeps both registers apart (flow note, flow settings).

## Co-simulation in ngspice

The loop bench runs `pll_integral` inside the transistor deck through the XSPICE `d_cosim` model with Icarus (`simulation="ivlng"`). `rtl/pll_integral_cosim.sv` wraps it with vector ports only, because Verilator's `vlnggen` reorders scalar ports. The Icarus shim maps the first node inside a `d_cosim` bracket to the top bit of the first port, and the ports follow one another in the order of declaration, so you list the nodes in the order of the concatenation {fine_unit, fine[5:0], fine_int, ki_lock}. The shim keeps 32 bits of a port, so the output vector carries what the loop bench needs in 32 pins: the DCO takes fine[5:0] and the units, and fine[9:6] and fine_sat stay inside. The wrapper ties ki_floor to 7 and leaves `decision` open, so its pins and its behaviour are those of the integral path before the controller was added.

| Vector | Bits, first node first |
|---|---|
| pins_in[17:0] | clk, rst_n, enable, early, restart, ki_start[2] down to ki_start[0], fine_init[9] down to fine_init[0] |
| pins_out[31:0] | fine_unit[14] down to fine_unit[0], fine[5] down to fine[0], fine_int[9] down to fine_int[0], ki_lock |

Build the VVP file into a folder of your choice with `scripts/build_cosim.sh BUILD_DIR`, which runs `iverilog -g2012 -s pll_integral_cosim -o BUILD_DIR/pll_integral_cosim.vvp rtl/pll_integral.sv rtl/pll_integral_cosim.sv`. The model and instance lines are:

```
.model integral d_cosim simulation="ivlng" sim_args=["pll_integral_cosim.vvp"] delay=60.4p
Aintegral [clk_d rst_d enable_d early_d restart_d kistart2_d kistart1_d kistart0_d
+ init9_d init8_d init7_d init6_d init5_d init4_d init3_d init2_d init1_d init0_d]
+ [unit14_d unit13_d unit12_d unit11_d unit10_d unit9_d unit8_d unit7_d
+ unit6_d unit5_d unit4_d unit3_d unit2_d unit1_d unit0_d
+ fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ int9_d int8_d int7_d int6_d int5_d int4_d int3_d int2_d int1_d int0_d lock_d] integral
```

Keep each vector within 32 pins. With 37 output pins (the whole binary code and fine_sat beside the units) a 30 ns run of the deck below took over 5 minutes of CPU where the 32-pin vector takes 16 s, and the loop's 10 ns phase probe ran for over 30 minutes. The DCO takes only fine[5:0] and the units, and fine_sat is read from the controller's registers, not in a loop run.

ngspice finds the shim (`ivlng`), `ivlng.vpi` and `libvvp` in its own library folder, so the model needs no `lib_args`. Every SystemVerilog file carries `` `timescale 1ps / 1ps``, because the shim advances VVP in ticks of the time unit.

| Element | Setting | Reason |
|---|---|---|
| adc_bridge into the logic | Threshold vdd/2, delay 3.3 ps | Comparator at mid-supply with a buffer's delay |
| d_cosim | delay 60.4 ps | Clock to QN of DFFHQNx1 in the kit's TT Liberty is 50 to 65 ps at 20 ps of clock slew and 0.7 to 2.9 fF of load |
| dac_bridge out of the logic | 0 to vdd, 15 ps edges | Edge of a small driver |

`benches/behavioural/cosim_integral.sp` runs the wrapper for 1 us with `early` changing 100 ps after each rising edge, and loads each of the 15 units and the six binary bits with a kit inverter and 0.5 fF, as the fine bank's inputs. It reads the fine code back as the bank sees it (64 a unit plus the binary bits).

The retimed decision leaves reset at 0, so the first step after reset goes up by 8 LSB and the next one, down, already halves the gain. The figures therefore differ from those of the first integral path (512, 552 and 559.875 when the deck was added at commit 3e147d7).

| Figure | Hand value |
|---|---|
| fine_int_down (57 ns) | 608 - 10 x 4 = 568 |
| fine_int_up (97 ns) | 568 + 10 x 2 = 588 |
| ki_lock_up | 0 |
| fine_int_final | 596 |
| fine_average, 724 to 980 ns | 596 + 36/64 = 596.5625 |
| ki_lock_final | 1 |

Run by hand at tt for 1 us at a maximum step of 1 ps, the deck gave every one of these on three wrappers: the 22-pin vector before the units (commit f488f59, 250 s of user CPU, and fine_sat_final 0), a development wrapper that put the units on a port of their own ahead of the 22-pin vector (commit a9f184b, 456.5 s, with the bank's code equal to the binary code within 4e-13), and the 32-pin vector in use. A 100 ns run of the RTL of commit 3ba8b63, before the units, gave the same 568 and 588, so the change of figures came with the reset of the retimed decision and not with the units.

## Controller size

The controller has 433 flip-flops, against 606 at commit a138b01, and 206 of them have an asynchronous reset, against all 606 before. In the ASAP7 flow every asynchronously reset flop is the kit's set/reset flop with a tie cell on its unused pin, so a register without reset saves that flop type and its tie cell even where it stays a flop. The counts come from Yosys generic synthesis:

```
yosys -p "read_slang -f rtl/pll_ctrl.f --top pll_ctrl; synth -top pll_ctrl -flatten; stat"
```

Count both the `$_DFF*` and the `$_SDFF*` cells. A flop that has no reset but is cleared by logic maps to `$_SDFF*`, and 94 of the 433 are of that kind, so the `$_DFF*` cells alone read 339. Each flop is given to the module of the source line in its `src` attribute, a synchroniser is counted with the module that instantiates it, and the row of pll_ctrl holds pfd_en and the two reset synchronisers. The same synthesis gives 4987 generic cells, against 5311 before.

| Module | Flops at a138b01 | Flops now | With asynchronous reset now |
|---|---|---|---|
| pll_regs | 87 | 61 | 46 |
| pll_sequencer | 99 | 89 | 42 |
| pll_band_search | 118 | 62 | 7 |
| pll_trim | 127 | 68 | 43 |
| pll_lock | 35 | 35 | 12 |
| pll_counter | 78 | 56 | 27 |
| pll_ratio | 16 | 16 | 16 |
| pll_integral | 41 | 41 | 8 |
| pll_ctrl | 5 | 5 | 5 |
| Total | 606 | 433 | 206 |

| Change | Flops saved | Why the behaviour holds |
|---|---|---|
| prdata is driven from the read multiplexer in the access phase of a read | 26 (pll_regs) | APB takes read data at the end of the access phase, which now shows the register's value at that time rather than one cycle earlier |
| The counter's div-side count holds once the window closes and is cleared by the next gate, in place of a separate result register | 16 (pll_counter) | The reference side reads the count after its toggle has returned and before it opens the next window |
| The time-out after a window counts on in the window's down-counter, which ends at 0 | 6 (pll_counter) | The window and the wait never overlap |
| The trim divides by the count difference itself, with a 16-bit remainder and the code register, which shifts the dividend's low bits out as the quotient bits go in. The dividend is taken in units of 1024, and a quotient of 64 or more is found in the preparing cycle | 59 (pll_trim) | The same quotient in the same 8 cycles. The 34-bit shifting divisor and remainder held bits that never reach a 6-bit code |
| The band search borrows the trim's remainder, comparator and subtractor for its interpolation | 17 (pll_band_search) | The search and the trim never run together. The trim's new inputs default to idle, so its own testbench instantiates it unchanged |
| The search keeps its spacing in the trial count and its step count in the bit index, and derives its kept bits and its last trial band from the band in trial | 28 (pll_band_search) | The trial count is not read once the division starts. The kept bits are the trial band with its trial bit cleared, and the last trial band is one away from the neighbour |
| The search's start code is formed from the product when the sequencer takes it, and the product is 15 bits wide | 11 (pll_band_search) | The product holds from the end of the division until the next search. 31 x 1023 fits in 15 bits |
| The bias wait and the relock watchdog share one 9-bit timer | 5 (pll_sequencer) | The wait ends before acquisition can begin, and the timer clears in the off state that precedes every wait |
| A band step keeps its direction in one bit in place of the next band | 4 (pll_sequencer) | The band moves one cycle after the step is decided, and it cannot change in between |
| oe rises on the level of lock, and the delayed copy of lock goes | 1 (pll_sequencer) | Lock is already low in the cycle after anything that lowers oe |

Registers that are loaded or cleared before they are read have lost their reset. They are the old DIVN value and the manual code in pll_regs, the window counter and the div-side count in pll_counter, the trim's timer, remainder and code, all of the band search but its phase and its done, fail and load pulses, the sequencer's copies of CALCFG and LOOPCFG, its timers and its step directions, the lock detector's runs and window flags, and the integral path's accumulator, modulator error and dithered code. The sequencer keeps the trim window's log2 in 3 bits, because the floor of 8 sets its top bit, which Yosys stops finding constant once the copy has no reset value of 8. The trim's code is unknown until the first trim is accepted, and the sequencer reads it only then.

Every copy of CALCFG and LOOPCFG in the sequencer stays. Each differs from its register whenever you write the register during a calibration or in acquisition, and CALCFG must read back as written, so the register cannot hold the clamped value either. Replacing the old DIVN value by flags set at the write would save at most 4 flops, and only by letting a second write change the direction of a ratio step's restart that is already pending, so it was left.

No path on div got longer, because the counter's div side lost the result register and its incrementer. On ref three paths changed. prdata now runs from paddr through the read multiplexer to the port, within the 1.6 ns that the APB input and output delays of 1.2 ns leave. The trim's preparing cycle forms the dividend (a 34-bit multiplication by 1350 and an addition) and compares it with the difference, where it used to register the product. The band search's quotient bit comes from the trim's 17-bit comparator and goes into the 15-bit product adder in the same cycle. In the flow on the merged RTL (commit 2ef927f, development run of bench `flow`, flow note) they keep 1.11 ns (paddr to prdata), 1.09 ns (into the trim's remainder) and 1.40 ns (the count from div into the remainder) of setup slack at the kit's slow corner with the 5% derate, and the worst setup path is still the output `a[0]` on div, at 0.080 ns.

Each step was compared with the RTL of commit a138b01 in Icarus, in side-by-side testbenches that are not kept in the repository. The new trim matched the old one on 6000 random count pairs (2955 refused, 301 clamped to 63), and the new band search matched the old one on 20000 searches with random counts, windows, band steps and aborts (13353 done, 7913 of them with a start off mid-scale, 6214 failed, 444 aborted). Four runs of the whole controller, around a behavioural ring with random APB traffic, resets and changes of the ring, covered 22.5 million half cycles in every state, 1.37 million of them locked, and matched at every half cycle in every output, the state, the flags and the counter's done. The differences seen were all expected. In the runs of the search and the trim alone, the search's band before its first start and the trim's code before its first accepted trim are unknown where they were 16 and 0, and the sequencer reads neither then. In the whole controller, read data differed only where FINE, STATUS or COUNT changed between the setup and the access phase (42 of 11005 reads).

| Run, RTL of commit 043baa5 | Command | Result | CPU |
|---|---|---|---|
| RTL tests, lint and synthesis | `bash scripts/run_rtl_tests.sh /tmp/rtl-shrink-build/rtl` | all 80 cases passed (15, 4, 13, 7, 9 and 32), no lint warning, 4987 generic cells, no latch | 6.0 s |
| Reset bench | `.venv/bin/python scripts/reset_bench.py --out /tmp/rtl-shrink-build/reset` | unknown_outputs 0 at 21 points | cpu_s 0.12 |
| Logic bench | `SIGNOFF_DIR=/tmp/rtl-shrink-build/logic .venv/bin/python scripts/logic_bench.py` | failures 0, cases 15 | cpu_s 31.8 |
| Logic bench with `tests/faults/band_search_sign.patch` applied to a copy | `scripts/logic_bench.py --out` in the copy | failures 14, cases 15 (trim_fails passes) | cpu_s 35.6 |
| Unit tests of the benches | `.venv/bin/python -m pytest -q tests/test_logic_bench.py tests/test_reset_bench.py tests/test_bringup.py tests/test_cold_sweep.py` | 85 passed | 11.1 s |
| All unit tests | `.venv/bin/python -m pytest -q tests` | 360 passed | 19.2 s |

The unit test of the reset bench used to remove the reset of prdata, which is now combinational, and it now removes the reset of the pump code, which gives 6 unknown output bits.

## Verification

`make rtl` runs `scripts/run_rtl_tests.sh`, which compiles and runs every testbench below in Icarus, lints both top levels with Verilator (`-Wall`, with empty pin connections allowed) and synthesises `pll_ctrl` with Yosys (`read_slang`, `synth`, `check -assert`). The script fails on a compile error or warning, a missing summary line, any failed case, a lint warning, a slang error or warning, or any latch cell. It then runs the reset test. Each testbench prints its cases as it runs and ends with `N passed, M failed`.

| Testbench | What it checks | Result |
|---|---|---|
| tb_pll_integral | Reset value, sign and 8 LSB steps, two-cycle latency, a decision taken on the falling edge and one that changes 1 ps before a rising edge, gain halving to 1/16 LSB and to a ki_floor of 4, sigma-delta average over 64 cycles, saturation at both ends without wrap, ki_start, restart, hold, asynchronous reset, no unknown output. fine_unit in reset and 1 ps after every clock edge against the thermometer of fine[9:6], with as many units moving on each edge as the top four bits move, and the dither across 511 and 512 moving unit 7 alone | 16 passed (7 carries across 512) |
| tb_pll_ratio | Reset ratio. 80 writes between 15 and 16 at phases swept across the divided cycle, with a behavioural pulse-swallow divider that reads m and a at its terminal count through wires of 50 to 1000 ps, giving no mixed load, no divided cycle other than 15 or 16 and a handshake within 6 cycles. Writes on consecutive cycles. A write while div is stopped | 4 passed (1699 terminal counts) |
| tb_pll_lock | No lock above the lock gain. Lock 64 to 66 cycles after the lock gain. A gain dip or 3 LSB of wander restarts the window, and 2 LSB does not. Counts of 63 and 65 hold lock, and 62 and 66 never declare it. Before lock a run of 200 and a saturated code do nothing. In lock a run of 63 passes and one of 64 fires. A DIVN write drops lock, disarms, restarts the steady run and forgets the last count. A count two off and a saturated code fire in lock | 13 passed |
| tb_pll_trim | Codes for known counts, with GainTarget set to its first value of 215 (0.21) so that the hand values stand (270/240 gives 21, 270/239 gives 21, 271/241 gives 22, 300/200 gives 6, 2000/100 gives 1, 262/250 gives 54, 263/250 gives 50, 260/252, 261/252 and 60000/58000 give 63), a difference below 1/64 of the sum refused with the code kept (259/252, 258/254, 60000/59000, 60000/59999), counts in the reverse order or equal refused, one window forced up and one forced down with 3 settling cycles each, abort | 7 passed |
| tb_pll_regs | Reset value of every register, field masks, DIVN 12 to 20 taken and moving m and a, DIVN 0, 11, 21, 31, 0x110 and 0x80000010 refused with PSLVERR, six unmapped or unaligned addresses, read-only registers, BAND, FINE and ICP written only in manual mode, enables and oe at rest, PSLVERR low outside the access phase | 9 passed |
| tb_pll_sequencer | The whole controller around a behavioural plant (ring frequency from band, fine and the forced pump, div from its phase, proportional correction of G = icp x 0.01 a cycle, the sampler reading div's level). A cold start with a bias wait of 25 cycles, bands counted 16 8 12 10 9 10, trim counts 270 and 239 giving code 29, windows of 64 and 256, no code change inside a counted window, lock held 300 cycles and oe only at lock. A target 0.5% below band 10. A reversed pump and a pump with no gain failing the trim (cal_fail, state 6, pump and PFD off, oe low, no acquisition). Both ends of the range reached and missed (cal_fail, pump off, oe low, no lock). A ring that never runs. DIVN writes during the search and the trim. N from 16 to 17 in lock (a band step of exactly 430 LSB, pump code and oe held, no loss of lock, the gain at 8 LSB). N from 17 to 12 (a search without trim). Two changes of one a few cycles apart (16 to 17 to 18, then 17 to 16), each ending in a search without trim and lock. A step of one whose sampler then reads every lag as a lead, giving lol and a search 500 to 503 cycles after the write, with and without auto_recal. A cold start whose sampler reads every lag as a lead once acquisition begins after a good calibration, giving lol and a search 500 to 503 cycles into acquisition, without trim and with the pump code held, or with a trim under auto_recal, then lock. The same for the acquisition that follows a loss of lock under auto_recal. A cold start that locks, held 600 cycles in lock under auto_recal with no lol, no new search and the watchdog disarmed. Manual mode and a cleared CTRL.enable 300 cycles into an acquisition that cannot lock, with no lol 400 cycles later. Loss of lock with and without auto_recal, and write 1 to clear. CALCFG and LOOPCFG taking effect at the next calibration, with log2 W_t of 2 and 7 raised to 8 and 9 taken. Manual mode. Disable. The fine code at the start of acquisition against the interpolation between the last two band counts, with the 8 cycles of hold, after every kind of search: with trim above and below mid-scale, without trim after 17 to 12 in lock, after a change of one before lock and 17 to 13 in lock, and after the relock watchdog with and without auto_recal. The start at both end bands (847 at the top, 257 at the bottom, each beyond half a band step), with W_b = 128 and a band step of 1023, with a band step of 0 (mid-scale), and with both last counts below the target (the ring slowed 6% for the neighbour's count), which gives half a band step up. fine_unit against the thermometer of fine[9:6] on every cycle of every case | 34 passed (79423 cycles of fine_unit) |

Each testbench was also run against altered copies of the RTL at commit 9c8eb57, and every alteration below failed at least one case. At commit 236dd05 the sequence testbench was also run with the floor on log2 W_t removed, and the CALCFG case failed (trim windows of 4 and 128 cycles). The other alterations were not run again on the present RTL. The integral testbench of commit 3878859 was run against the RTL of commit 0571207 with the units loaded from the accumulator's integer part before the modulator's carry, and two cases failed (the dither across 512 and the whole-run unit checks).

| Testbench | Alterations caught |
|---|---|
| tb_pll_integral | The rising-edge retiming of the first design |
| tb_pll_ratio | m and a driven straight from the reference-side registers (13 mixed loads) |
| tb_pll_lock | Run limits of 63 and 65, loss of lock armed before lock, a tolerance off by one, a count window of two, no gain check inside the window, no count check, a missed count that fires nothing, and a DIVN write that keeps lock, the last count or the steady run |
| tb_pll_trim | Truncation instead of rounding, a gain target of 0.23, 2 settling cycles, swapped counts |
| tb_pll_sequencer | The band search comparing the count with the wrong sign, the neighbour counted on the wrong side, the farther band kept, no end count at the top, a trim after a ratio jump, oe raised at cal_done, auto_recal ignored, a band step that keeps the fine code or moves the band a cycle early, a DIVN write during the search ignored, a search after every ratio change, a bias wait of 20, the pump left on after a failed search, the gain restarted right after a DIVN write, a write to clear lol ignored |
| tb_pll_regs | DIVN limits of 11 and 21, the upper DIVN bits ignored, no error for an unmapped address, manual writes taken outside manual mode, PSLVERR outside the access phase |

The reset test is the sign-off bench `reset` (`scripts/reset_bench.py`, testbench `tb/tb_pll_reset.sv`). It drives every input, asserts reset at 1 ps with both clocks running, in the middle of a calibration, and with div stopped and an APB read of an unmapped address under way, and reads all 83 output bits at 21 points in reset and after release. It prints `unknown_outputs`, the number of output bits that were x or z at any point, for the row reset_unknown. The script fails when Icarus is missing, the compile fails, vvp fails or its log lacks the completion line or holds inconsistent counts. Its tests in `tests/test_reset_bench.py` read known logs and run the bench on the design and on a copy whose pump code `icp` has no reset value, which gives exactly 6.

| Run | Command | Result | CPU |
|---|---|---|---|
| RTL tests, lint and synthesis | `bash scripts/run_rtl_tests.sh build/rtl` | all 64 cases passed, no lint warning, 4427 generic cells with 527 flops (47 on falling edges), no latch | 10.0 s |
| RTL tests, lint and synthesis at commit 236dd05 | `bash scripts/run_rtl_tests.sh build/rtl` | all 69 cases passed (15, 4, 13, 7, 9 and 21), no lint warning, 4503 generic cells, no latch | |
| Reset bench at commit 236dd05 | `.venv/bin/python scripts/reset_bench.py --out build/reset` | unknown_outputs 0 at 21 points | cpu_s 0.26 |
| RTL tests, lint and synthesis at commit 775440a | `bash scripts/run_rtl_tests.sh build/rtl` | all 71 cases passed (15, 4, 13, 7, 9 and 23), no lint warning, 5272 generic cells with 620 flops, no latch | 8.4 s |
| Reset bench at commit 775440a | `.venv/bin/python scripts/reset_bench.py --out build/reset` | unknown_outputs 0 at 21 points | cpu_s 0.16 |
| RTL tests, lint and synthesis at commit cea15be | `bash scripts/run_rtl_tests.sh build/rtl` | all 75 cases passed (15, 4, 13, 7, 9 and 27), no lint warning, 5292 generic cells, no latch | 8.9 s |
| Reset bench at commit cea15be | `.venv/bin/python scripts/reset_bench.py --out build/reset` | unknown_outputs 0 at 21 points | cpu_s 0.17 |
| RTL tests, lint and synthesis at commit cde9ada | `bash scripts/run_rtl_tests.sh build/rtl` | all 80 cases passed (15, 4, 13, 7, 9 and 32), no lint warning, 5291 generic cells, no latch | 13.2 s |
| The new sequence testbench cases on the RTL of commit 75ec3f6, from a development copy of the testbench of commit cde9ada whose case after loss of lock also checked the band | `iverilog -g2012` and `vvp` by hand | 29 passed, 3 failed: both cold starts that never lock and the acquisition after loss of lock stayed in acquisition for 1000 cycles with no lol | 4.2 s |
| Reset bench at commit cde9ada | `.venv/bin/python scripts/reset_bench.py --out build/reset` | unknown_outputs 0 at 21 points | cpu_s 0.15 |
| Reset bench | `signoff sim signoff/pll.toml reset --corner tt` | unknown_outputs 0 at 21 points, row reset_unknown met | cpu_s 0.20 (1.9 s with signoff) |
| Reset bench tests | `.venv/bin/python -m pytest -q tests/test_reset_bench.py` | 13 passed | 1.4 s |
| RTL tests, lint and synthesis at commit 07cdf66 (the smaller controller with the cal_fail fix) | `bash scripts/run_rtl_tests.sh` | all 81 cases passed (15, 4, 13, 7, 9 and 33), no lint warning, 4975 generic cells, no latch | |
| The same sequence testbench on the sequencer of commit 05ec698, before the fix | `iverilog -g2012` and `vvp` by hand | 32 passed, 1 failed: the case of the DIVN write as a refused trim ends read cal_fail 1 after lock for a write started 262 cycles after force_dn | |
| Reset bench at commit 07cdf66 | `.venv/bin/python scripts/reset_bench.py` | unknown_outputs 0 at 21 points | cpu_s 0.13 |
| Logic bench at commit 07cdf66 | `scripts/logic_bench.py` with `SIGNOFF_DIR` set | failures 0, cases 15 | cpu_s 31.6 |
| Band search of commit ed55c52 (the bottom-end test named once) against that of 2dddc43 | Yosys `equiv_make`, `equiv_simple -seq 2`, `equiv_induct`, `equiv_status -assert` | equivalent, 173 of 173 cells proven | |
| RTL tests, lint and synthesis at commit ed55c52 | `bash scripts/run_rtl_tests.sh` | all 81 cases passed, no lint warning, 4934 generic cells (433 flops), no latch | |
| Reset bench and logic bench at commit ed55c52 | `scripts/reset_bench.py`, `scripts/logic_bench.py` | unknown_outputs 0 at 21 points; failures 0, cases 15 | cpu_s 0.09, 37.2 |

The reset bench and its tests were run at commit 3330d6f, and the RTL tests again at commit 0204034 (RTL of commit 2b6b045), where the reset bench gave unknown_outputs 0 again (`scripts/reset_bench.py`, cpu_s 0.18). The reset bench has no transistor corner, so it states `no_corners`.

## Testbench around the model

`tb/cocotb/` runs `pll_ctrl` in Icarus 13 under cocotb 2.0.1 (`requirements.txt`), a release that supports Icarus 11 and later and Python 3.6.2 to 3.13. Every run here used the Python 3.13 of the project's `.venv`, and no run was made with Python 3.11. The bench closes `pll_ctrl` around the loop model's plant, `model.plant.Plant`, at the corner of a fit. The same harness (`tb/cocotb/harness.py`) serves the logic bench, the model bench's closed runs (model note) and the bring-up script (`doc/bringup.md`).

ref_clk runs at 250 MHz. After every rising edge the harness reads the controller's outputs and calls `Plant.cycle` once with them. It drives `early` 22 ps after the edge and drives div's transitions at the times that the plant returns, rounded to 1 ps and kept at least 1 ps from the reference edges. The plant takes pfd_en from the internal `pfd_enable`, the value that the port will show at the next falling edge, and releases the PFD there. Registers are written over APB as software writes them: CALCFG with the band step, DIVN, then CTRL with enable and auto_recal. LOOPCFG keeps its reset value.

The band step is computed from the fit, as bring-up software would. For each pair of adjacent bands whose mid-scale lies between 2.9 and 5.1 GHz it takes 1023 less the fine code at which the upper band runs at the lower band's frequency at code 1023, and it writes the median (275 LSB in the tt fit).

The DCO of the present circuits has 16 bands, and band[4] is left unconnected, so codes b and b + 16 run the same ring band. The harness passes band mod 16 to the plant (the band count comes from the fit), and BAND reads the code, not the ring band. The search's first trial, code 16, runs ring band 0. Where that is slower than N f_ref (every N at tt, N = 16 to 20 at ff) it is kept and the search goes on over codes 16 to 31, and where it is faster the search goes on over codes 0 to 15. Both halves address every ring band, so the search still ends in its six or seven counts. One hazard remains: a fine code that saturates low at code 16 steps to code 15, the top ring band. That needs a target in ring band 0 approached from above, which no run below met, and the 32-band DCO removes it.

### Cases

The logic bench (`scripts/logic_bench.py`, sign-off bench `logic`) runs the cases of `tb/cocotb/logic_cases.py` on the committed tt fit `tb/cocotb/model_fit_tt.json` (the `parameters.json` that `model.fit` wrote in `signoff sim signoff/pll.toml model --corner tt` on the circuits of commit 6bb9fc1, the 32-band ring; a new fit must replace it whenever a circuit changes). Each case states what it checks, prints every check with pass or fail, and passes only when all its checks pass. A case that raises fails with the exception as its cause. The bench prints `case NAME: pass` or `fail` with the failed checks, then `failures`, `cases` and `cpu_s`. It exits non-zero when Icarus or cocotb is missing, the compile fails, the simulator fails, or the results file lacks a declared case or holds a garbled one. A failing case stays in the list.

Every cold start is judged by the same lock checks: lock declared within 2000 cycles of the CTRL write, oe low until then, oe high from the next cycle for 64 cycles, the ring's mean frequency over those 64 cycles within 100 ppm of N f_ref, the mean phase error there within 15 ps, a band in which N f_ref lies within the fine code's reach, and STATUS reading locked with cal_done and neither lol nor cal_fail.

| Case | What it checks |
|---|---|
| cold_start_n12, cold_start_n16, cold_start_n20 | A cold start at N = 12, 16 and 20, with the lock checks (DR-09) |
| ratio_step | From lock at 16, DIVN 17 and then 16 with auto_recal set (DR-07): lock again within 1000 cycles, the PFD on and the pump code held throughout, oe held high, no lol, and the lock checks at each N |
| divn_in_search | DIVN 19 written 200 cycles into the band search of a start at 16 (DR-08): the search restarts from band 16, a whole trim follows, oe stays low, and the lock checks at 19 |
| divn_in_trim | A clean start at 15 for reference, then a start at 16 with DIVN 15 written 100 cycles into the trim's down point (DR-08): the search restarts, both trim points are taken again, the pump code lies within one of the reference's, and the lock checks at 15 |
| target_above_band | The fit's ring slowed so that 4 GHz lies 0.5% above the mid-scale of the band nearest it (DR-04): the lock checks, and that band or the one above it kept |
| ratio_jump | From lock at 16, DIVN 19 (DR-13): a band search runs, no trim and the pump code held, oe low until lock, acquisition starts at the code interpolated from the search's last two counts and holds 8 cycles, and the lock checks at 19 |
| pump_code_held | Trim at 12, then DIVN 20 and back to 12 (DR-05): the pump code held and no forced point in either change, and the lock checks at each N |
| calibration_fails_high | The fit's ring slowed so that 5 GHz lies 2% above its top, N = 20: after 2000 cycles STATUS shows cal_fail and state 6, lock was never declared, oe stayed low, the pump and PFD are off and no trim ran |
| calibration_fails_low | The same with the ring sped up so that 3 GHz lies 2% below its bottom, N = 12 |
| trim_fails | At N = 16, the fit with the ring's response to vctl reversed (a loop gain of the wrong sign, because a fit's pump currents can't be negative), then the fit with the pump at 2% of its current: a whole trim runs, then cal_fail and state 6 without cal_done, lock never declared, oe low, the PFD never enabled, and the pump off and unforced |
| back_to_back_ratio | From lock at 14, DIVN written twice a transfer apart: 13 then 12, 13 then 14, 15 then 16, 17 then 18. Each pair must run a band search without trim, hold the pump code, start acquisition at the interpolated code with the hold of 8 cycles, and lock at the second N within 1000 cycles, with the lock checks |
| decision_latency | In lock at 16, each decision moves the accumulator two reference cycles after its edge (DR-23) |
| bad_writes | In lock at 16, DIVN 11 and 21, an unmapped and a misaligned address answer PSLVERR, and lock, oe and the divider are untouched |

### Results

| Run | Command | Result | CPU |
|---|---|---|---|
| Logic bench | `signoff sim signoff/pll.toml model logic --corner tt -j 1` at commit 2b6b045 | failures 0, cases 11, rows logic_bench and logic_cases met | cpu_s 68.8 |
| Logic bench on a copy of commit 0204034 | `signoff sim signoff/pll.toml logic --corner tt` | failures 0, cases 11 | cpu_s 64.7 |
| The same copy with `tests/faults/band_search_sign.patch` | same | failures 11, cases 11, row logic_bench missed | cpu_s 72.1 |
| Logic bench tests | `.venv/bin/python -m pytest -q tests/test_logic_bench.py` | 19 passed | 3.5 s |
| Logic bench at commit 236dd05 | `.venv/bin/python scripts/logic_bench.py` | failures 0, cases 15 | cpu_s 86.6, beside a model bench run |
| The same cases with the write classified against the previous DIVN value, as before commit 9459ef4 | `scripts/logic_bench.py --root` on a copy | failures 1, cases 15 (back_to_back_ratio: no lock at 12 within 1000 cycles of 14 to 13 to 12) | cpu_s 61.3 |
| Model bench closed runs at commit 236dd05 | `SIGNOFF_DIR=build/model_tt .venv/bin/python scripts/model_bench.py --parameters tb/cocotb/model_fit_tt.json` | cold_start_us 4.752, relock_us 0.968, bandwidth_mhz 9.54 to 11.02, peaking_db 0, unchanged by the four fixes | cpu_s 56.6 |
| Logic bench at commit 775440a | `signoff sim signoff/pll.toml logic --corner tt` | failures 0, cases 15, rows logic_bench and logic_cases met | cpu_s 51.7 |
| Unit tests at commit 775440a | `.venv/bin/python -m pytest -q tests` | 308 passed | 21 s |
| Logic bench at commit cea15be | `signoff sim signoff/pll.toml logic --corner tt` | failures 0, cases 15, rows logic_bench and logic_cases met | cpu_s 49.2 |
| Unit tests at commit cea15be | `.venv/bin/python -m pytest -q tests` | 309 passed | 23 s |
| Logic bench with the checks of the start, commit ce5b492 | `signoff sim signoff/pll.toml logic --corner tt` | failures 0, cases 15, rows logic_bench and logic_cases met | cpu_s 44.5 |
| Logic bench with the watchdog armed at every start of acquisition, commit cde9ada | `signoff sim signoff/pll.toml logic --corner tt` | failures 0, cases 15, rows logic_bench and logic_cases met | cpu_s 84.1, beside other runs |
| Unit tests at commit cde9ada | `.venv/bin/python -m pytest -q tests` | 360 passed | 38.7 s |
| The same cases on the controller of commit 54d37f0 | `scripts/logic_bench.py --root` on a copy | failures 1, cases 15 (back_to_back_ratio: the four searches started at 512 where the counts gave 583, 455, 583 and 569) | cpu_s 72.5 |
| Logic bench with the fine units, commit c977186 | `signoff sim signoff/pll.toml logic --out DIR` | failures 0, cases 15, rows logic_bench and logic_cases met, and no cycle with fine_unit unequal to the thermometer of fine[9:6] (the harness stops on one) | cpu_s 32.2 |
| RTL tests and reset test with the fine units, commit 6cd60fd | `bash scripts/run_rtl_tests.sh DIR`, `.venv/bin/python scripts/reset_bench.py --out DIR` | every testbench passed, both tops lint clean, 4977 generic cells and no latch, unknown_outputs 0 over 21 checks | |
| Logic, bring-up and reset bench tests at commit 236dd05 | `.venv/bin/python -m pytest -q tests/test_logic_bench.py tests/test_bringup.py tests/test_reset_bench.py` | 37 passed | 14.5 s |

With the band search's comparison reversed every case fails: the cold starts never lock, and the impossible targets end in acquisition instead of cal_fail. The first runs of the bench, before the two fixes below, failed divn_in_search and divn_in_trim.

No logic bench case covers the relock watchdog. Inverting the sampler's decisions after a step of one, which stalls the testbench plant, does not stall the model's plant, whose proportional path relocked 13 to 12 at tt in 275 cycles regardless, and no fit at 125 C is committed to run the real case. The watchdog is covered by `tb_pll_sequencer` alone, for DIVN writes and for cold starts alike. No logic bench case relied on a cold start staying in acquisition without lock, because every cold start of the cases locks within the 2000 cycles of its lock checks, which require lol low, and the cases that fail their calibration never reach acquisition.

Around the model at tt the controller takes 1180 to 1210 cycles (4.72 to 4.84 us) for a cold start over N = 12 to 20, and 200 to 236 cycles to relock after every change of one (model note). The logic bench's CPU time varied from 43 to 69 s between runs on the shared machine.

## What was not run

No ngspice run was made with this RTL, neither the `d_cosim` deck nor the loop bench. The controller of commit cde9ada was not run in the model bench, the cold-start sweep or the flow, and the planted fault `band_search_sign` was not run with it. The controller has run against the model's plant only at tt and ff, because the fit stops at ss on the sampler. The plant in `tb_pll_sequencer` is the testbench's own, and its timings are not figures of the specification's rows. Synthesis was generic Yosys only, with no mapping to the kit's cells and no timing analysis, and no Verilator library was built with `vlnggen`. The simulations treat every synchroniser as two ideal flops, so metastability is not modelled.

The smaller controller (RTL of commit 043baa5) was run only in the checks of controller size. It was not taken through the flow, the model bench, the cold-start sweep, the loop bench or the `d_cosim` deck, so its timing and its flow cell count, area and power are open. The integral path's co-simulation wrapper was compiled with `scripts/build_cosim.sh` and linted, and not run.

The fine units (commits 0571207 to a9f184b) were run in the RTL tests, the reset test, the logic bench, the `d_cosim` deck and one flow (flow note). They were not run in the loop bench, the model bench or the cold-start sweep, and no planted fault was run with them. The generic synthesis of `scripts/run_rtl_tests.sh` does not set the `keep` attribute of the flow, so its cell count has unit 7 merged with fine[9].

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first integral testbench read 0 for `fine` in reset and counted unknown outputs on every cycle | The reset came from a declaration initialiser, which gives no falling edge, and `$isunknown` of a concatenation is always true in Icarus 13 | Reset asserted 10 ps into the run, and the unknown check uses the reduction XOR or bit-by-bit tests |
| A probe deck with `rst_n` high from time 0 left every output unknown (the code read 511.5) | The shim's own 0 on the input and the deck's high level merge at time 0, so no reset edge is seen | The bench holds `rst_n` low until 9 ns |
| The 1 us `d_cosim` deck aborted at 242.078 ns with `Timestep too small` | An output event landed within rounding of a 1 ps time step | Delays of 3.3 ps and 60.4 ps |
| The retiming flop sampled `early` on the edge that changes it (DR-23) | The decision changes 22 ps after the rising edge of ref | Retimed on the falling edge, then one rising-edge register to keep two cycles of latency |
| The first calibration took 1008 cycles against the plan's 985 | Two settling cycles a count, a registered hand-over of the count and one div edge too many before the flag | One settling cycle, the count handed over in the cycle its flag arrives, the flag toggled on the edge that closes the window: 982 cycles |
| The trim counted the last divided cycle of its up window with the pump already turned round (found by the testbench's check of the codes inside counted windows) | The pump was turned round when the reference-side gate closed, while the div domain counts up to two more edges | The pump turns round once the up count has returned, then settles 3 cycles |
| Counts at the end of the range began before the new fine code reached the DCO, after the settling was cut to one cycle | A fine code passes two registers on its way out | Three settling cycles for the counts that change the fine code |
| Lock came 284 cycles into acquisition in the testbench plant | Stability and count were judged over the same window, so the window in flight when the gain reached its lock value was lost | A steady run that restarts when broken, with the last completed count: lock one window after the lock gain, 213 to 225 cycles into acquisition |
| After loss of lock the detector declared lock again on the next cycle | The steady run and the last count from before the loss were kept | Loss of lock clears both |
| After a DIVN step of one the gain fell to 4 LSB at once, and the slew ran at half speed (116 instead of 232 LSB in 40 cycles) | The integral path restarted at the write, and the alternating decisions from before the new ratio took effect counted as a sign change | The restart waits for the handshake and 4 more cycles: relock in 298 instead of 356 cycles in the testbench plant |
| A restarted band search kept the settling length of the count before it, and its first count settled for one cycle after a new fine code (found by reading the code) | The settling length was set only when a count ended | The start sets the longer settling, because it loads fine code 512 |
| The first sequence testbench counted 62, 39 and 30 divided cycles in 64-cycle windows in lock | The testbench's div generator skipped an edge that fell within 0.5 ps of a reference edge | Half-cycles taken in order, an edge on a reference edge moved 1 ps after it |
| Around the model (cocotb bench, tt fit) a DIVN write during the band search at N = 19 ended with no lock in 2000 cycles, and one during the trim at N = 15 declared lock with the ring 1.9% slow, which loss of lock then ended. The fine code ran 150 to 200 LSB the wrong way in the first 20 cycles of acquisition | pfd_en rose on a rising edge of ref, so a divided edge that led that edge was lost. The PFD took the next reference edge as a lag of nearly a whole period and drove the ring faster until it slipped a cycle, while the sampler read the lead and the integral path stepped the code down at 8 LSB a cycle. The lock detector's count check (64 plus or minus one) could not see 1.9% | pfd_en passes a flop on the falling edge of ref, so the PFD takes the nearer divided edge first. Both cases pass, and every cold start at tt and ff that has a band locks (commit d06cf0d) |
| The trim set pump code 16 at tt and 14 at ff (G = 0.15), and the bandwidth came to 6.3 to 7.0 MHz against 7 to 13 MHz (model bench, tt and ff) | The target assumed a ring linear in vctl over the forced points, about 60 mV either side of vcm, where the frequency rises 3.8% and falls 10.8% (tt fit), so G_cal read 1.33 times the small-signal G. The pump's current per code also falls by about 5% from code 6 to the trimmed code | Target 0.294 (GainTarget 301): codes 22 and 23 at tt and 19 and 20 at ff, 9.0 to 9.9 MHz (commit d06cf0d). Not checked at ss |
| A DIVN step from 12 to 13 did not relock around the model at tt, tt with wire 2, or ff (relock run of the model bench, commit c995eba) | The new ratio needs the ring 8.3% faster, and the proportional path reaches about 4.5% at the end of the measured vctl range. The lag grew past the divided clock's low time within about 12 cycles, the sampler then read div high and took it for a lead, the gain halved at each of these false sign changes, and the loop settled into a steady slip 3% slow. The other steps up, of 7.7% or less, relocked | The restart after a change of one moves the fine code by half the CALCFG band step in the direction of the change, which is 2.5 to 5.5% with the 16-band DCO and leaves the proportional path at most about 5.5% to make up. Every step relocks at tt in 200 to 236 cycles (commit 2b6b045). Moving the band by one with the fine code kept was tried first: 12 to 13 relocked, but 19 to 20 took 316 cycles, because the top bands lie 11% apart and the fine code ran down to a saturation step |
| Relocks after a change of one took 214 to 261 cycles (0.86 to 1.04 us) where they succeeded, at or over the 1 us row (model bench, tt and ff, commit c995eba) | Lock needs the gain at 1/16 LSB, reached about 170 cycles after the write through seven halvings, then a steady run of one 64-cycle window | The fine-code move above shortens the slew, and relock takes 200 to 236 cycles at tt (0.94 us at most). The margin is thin because the lock window alone takes 64 of the 250 cycles, and no step below the 0.5 us stretch row is in sight with this lock test |
| On the 32-band ring the trim set pump codes 33 at tt and ff and 38 to 41 at ss, and the bandwidth came to 13.6 to 17.3 MHz against 7 to 13 MHz at every corner (model bench runs of commit 1f52750) | The target of 0.294 carried the first ring's bend of 1.33 and the first DAC's 5% droop. The 32-band ring is close to linear over the forced points, and the cascoded DAC does not droop | Target 0.205 (GainTarget 210): 8.6 to 11.2 MHz at tt and ss (model bench runs of commit 6bb9fc1) |
| With GainTarget 210 the relocks took up to 249 cycles (0.996 us) at tt with wire 2, ss with wire 2 and ff, against the 1 us row (same runs) | The lower G lengthens each half swing of the bang-bang acquisition, about 2 (1/G + 1) cycles, through its seven halvings | GainTarget 225: relock at most 0.98 us and bandwidth 9.5 to 12.1 MHz (`scripts/model_bench.py --parameters` on the fits of those runs). A feed-forward of a whole band step in place of half cut the tt relock to 0.952 us but took the ss relock to 1.08 us, because the CALCFG band step, read at the top of a band, is 457 LSB at ss and 114 at ff against 230 at tt, so it was left at half |
| The cold start at ff and N = 15 took 1293 cycles (5.17 us, row 5 us) on the 16-band DCO | N f_ref lay just above ring band 0, so the search added the seventh count at fine code 0 | The 32-band ring covers every N at ff with bands to spare, and cold starts take 4.74 to 4.88 us at every corner (model bench runs of commit 6bb9fc1) |
| The trim gave pump code 63 for equal counts or for an up count below the down count, and the sequencer set cal_done and went on to acquisition with no flag. At tt a reversed pump at code 63 gives G = -0.57 (an unstable loop), and equal counts give G = 0.5 to 0.64 (31 to 45 MHz against 13 MHz) | The division clamped every quotient of 64 or more, including the cases with no quotient at all | The trim refuses a difference below 1/64 of the sum (8 counts at W_t = 256), and the calibration fails with cal_fail, state 6, pump and PFD off and oe low (commit 40c7a78). `tb_pll_trim`, `tb_pll_sequencer` and the logic bench case trim_fails cover it |
| CALCFG took log2 W_t down to 2, and at W_t = 32 the trim's code ranged from about 15 to 56 and at 16 could reach 63 | The count difference of a short window lies within a few counts of its quantisation | The sequencer raises log2 W_t to at least 8 when it takes CALCFG, as it already clamps the log2 fields (commit 33b177a) |
| Two changes of one a few cycles apart (16 to 17 to 18, 14 to 13 to 12, 12 to 13 to 14) never locked again around the model at tt | Each write was classified against the register's previous value, so a net change of two got one half-band feed-forward and no band search | A write is a step only while lock is declared, and any other write in acquisition searches the bands again without trim. The pairs lock in about 620 cycles (commit 9459ef4, logic bench case back_to_back_ratio, which fails on the old classification) |
| A change from 13 to 12 at 125 C (tt and ff fits) never locked again, and the controller stayed in acquisition with no flag | The phase excursion passed div's high time, the sampler read the lag as a lead and the loop settled 3.3% fast. Loss of lock is disarmed after a DIVN write, so nothing ended the acquisition | A relock watchdog raises lol 500 cycles after a write that has not locked and searches the bands again, with a trim under auto_recal (commit 236dd05). Covered in `tb_pll_sequencer` only, and not run around a fit at 125 C |
| Cold starts over 32 divider phases took up to 1298 cycles (5.19 us) at ss, against the 5 us row (`scripts/cold_sweep.py`, controller of commit fa0cd3a) | Acquisition began with the trim's stale decision, and the PFD's pull-in of up to half a period gave a second sign change, so the gain fell to 2 LSB before a slew of about 300 LSB | The accumulator holds for 8 cycles at the start of acquisition, and the fine code starts between the last two band counts: at most 1213 cycles (4.852 us) over every fit (commit 775440a) |
| At ss, 1 of 288 cold starts never locked, and 8 with wire 2 (same sweep) | The ring ran up to 6% fast at mid-scale, beyond the proportional path's reach, the phase slipped, leads beyond div's high time read as lags, and the integral path settled in a slipping state 4.6% fast. The count check refused lock, and nothing ended the acquisition, because the relock watchdog was armed only by a DIVN write | With the interpolated start the ring at rest lay within 2.5% of its target at the start of acquisition in every start of the sweep, against 6.2% at mid-scale before, and no start stayed unlocked (commit 775440a). The relock watchdog is armed at every start of acquisition, so such a start raises lol 500 cycles into acquisition and searches the bands again (commit cde9ada, `tb_pll_sequencer`). Not run around the model, where no start meets the state |
| A band search without trim (a change of N by more than one, a DIVN write before lock, the relock watchdog without auto_recal) started acquisition at mid-scale. Around the model at ss with wire 2, 4 of 96 ratio jumps (13 to 15, 16 to 18 and 18 to 20 over 32 phases) took 2066 to 2093 cycles (controller of commit 775440a) | The search loads fine code 512 on the edge that raises done, and the sequencer gave that load precedence over the start of acquisition. `tb_pll_sequencer` checked the start only after a trim | The start of acquisition takes precedence. Every jump relocked within 636 cycles (commit cea15be, section on searches without trim and end bands) |
| A search that ended on band 31 or band 0 started acquisition at mid-scale, up to half the fine range from the target | Only the neighbour count led to the division | An end count that reaches the target is interpolated over the 511 codes between mid-scale and the end code (commit cea15be) |
| Once the band search's start code was formed by a continuous assignment, the start after the first search following reset stayed unknown in the side-by-side run against the old search (found before the testbenches were run) | The function that limits the move read end_band and the band step from the module instead of from its arguments, and Icarus evaluates a continuous assignment again only when an argument changes. end_band was still unknown when the product was cleared, and setting it later did not reach the start | The limit is passed to the function as an argument, and the 20000 searches then matched (commit ed88fc4) |
| A DIVN write whose restart landed in the cycle that a refused trim ended left STATUS.cal_fail set through the new calibration, so lock, cal_done and cal_fail read 1 together until the next search (found by the review of the smaller controller, present at commit a138b01 too) | The flags were cleared on the restart, and a later assignment in the same block set cal_fail from the trim's refusal, which won | cal_fail is set only on entry to the failed state. The sequence testbench sweeps the write over ten cycles around the trim's end, needs at least one to coincide, and checks cal_fail clear after lock |
| Generic Yosys synthesis of the integral path kept 40 plain flops where the RTL has 41 (16 accumulator, 10 code and 15 unit bits) | Unit 7 and fine[9] load the same value, so `opt_merge` folded them into one flop, and unit 7 would have shared its flop and its load with the observation port. A `keep` attribute in the RTL does not reach the flops through `read_slang` | The flow marks the flops of `fine_code` and `unit_code` with `keep` before synthesis (flow note). Marking `unit_code` alone kept the unit and dropped fine[9]'s flop instead |
| The co-simulation deck with the 37-bit output vector did not reach 0.2 ns of simulated time in 60 s, and its 1 us run was stopped after 40 minutes with no output | The Icarus shim handles a port as one 32-bit word, and its bit loop does not end for a wider port | The output vector holds 32 pins: the units, fine[5:0], fine_int and ki_lock. A development wrapper with the units on a 15-bit port of their own ahead of the 22-bit vector also ran (commit a9f184b), and the 32-pin vector was kept, since the loop runs of the ring's repair ran on it |

## Notes on cocotb 2.0.1

- The Python runner passes its own `sys.path` to the simulator as PYTHONPATH and ignores the PYTHONPATH given in `extra_env`, so the bench puts its folder on `sys.path` before it calls the runner.
- Under pytest (PYTEST_CURRENT_TEST set) the runner judges the tests itself and calls `sys.exit` when one fails. The bench removes that variable and judges the cases from its own results file.
- A second `Clock` started on ref_clk within one test runs beside the first, and the controller then sees edges of both. A test therefore keeps one Bench and starts it again for each run.
- A failed simulator run raises `SystemExit` from the runner, not `CalledProcessError`.

## Notes on Icarus 13

- `inside`, unpacked structs, `foreach` over a literal and `ref` task ports are not supported. The testbenches use comparisons, parallel arrays, plain loops and selector arguments.
- A `case` on a string argument compares garbage and floods the log with `%cmp/u operand width mismatch`.
- A queue argument given an assignment pattern crashes vvp with a segmentation fault before the first output. The sequence testbench compares band lists as strings.
- `fork ... join_none` in an automatic task gives every forked process the last call's arguments. The sequence testbench's divider is one process that waits for its next half-cycle or for the plant's update.
- `wait` on a queue's size never wakes. Poll it on the clock instead.
- `$isunknown` of a concatenation is true inside an `if`. Test each bit with `=== 1'bx` and `=== 1'bz`.
- `$countones` of an expression gave 5 for `15'h01ff ^ 15'h01ff` inside a comparison. The integral testbench counts the changed units in a loop.

## Notes on d_cosim

- `d_cosim` opens the `sim_args` file relative to the working directory of ngspice, not the folder of the deck. When the file is missing, the log shows `Unable to open input file` and two warnings about mismatched input and output counts, and the run goes on with every output at 0 and exit status 0. Fail the bench on that line.
- The Icarus shim stores a port's value in one 32-bit word, and its loop over the changed bits of an output starts from `1 << (bits - 1)`. A port wider than 32 bits never leaves that loop, so ngspice hangs without a message once that port changes. Keep every port at 32 bits or fewer.
- At time 0 `d_cosim` sets every output to 0, and the Verilog values reach the bridges one `delay` later. The operating point is therefore solved with a fine code of 0 whatever `fine_init` is.
- The shim writes 0 to every Verilog input when VVP starts, and the levels of the deck at time 0 are applied on top of that before VVP runs. Hold `rst_n` low at time 0, or at least over one clock edge.
- The model is called on every accepted time step and hands control to the VVP thread and back each time, so its cost grows with the number of time steps, not with the activity of the logic.
- An XSPICE delay that is a whole number of maximum time steps can abort the run. Keep every bridge and gate delay off multiples of the maximum step.
