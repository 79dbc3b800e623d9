# esker-fabric hybrid PLL

esker-fabric is a clock synthesiser for the fabric of a network-on-chip. It multiplies a 250 MHz reference by N = 12 to 20 and gives 3.0 to 5.0 GHz on the ASAP7 predictive kit at 0.7 V ±5% and -40 to 125 °C. The analog core is designed at transistor level, and a SystemVerilog controller calibrates it, locks it and gives you its state through an APB register block.

The loop has two paths. A TSPC phase-frequency detector drives a charge pump into a 10 kOhm resistor and a 150 fF ripple capacitor, and that voltage (vctl) moves the gate of a PMOS header that lightly starves a three-stage ring. This proportional path sets the loop's bandwidth. A bang-bang sampler compares the divided clock with the reference, and an accumulator with a first-order sigma-delta modulator at 250 MHz moves the ring's 10-bit fine capacitor code. This integral path holds the frequency, so vctl rests at its mid-point in lock. The ring has 32 bands. A pulse-swallow divider (N = 4M + A) on a 4/5 prescaler closes the loop, a beta-multiplier biases the pump, and an inverter-chain buffer drives a 30 fF clock tree.

At start-up the controller searches the band by counting divided cycles against the reference, then trims the pump current from a two-point frequency count, so that the bandwidth holds over process, temperature and band. It declares lock once the fine code has settled and only then starts the output clock.

```
 ref ─┬──────────────► PFD ──up/dn──► CP ──► vctl ──┐  R to vcm, C2 to ground
      │                 ▲                           ▼
      ├──► BBPD ──early─┼──► integral path ──fine──► DCO ──► OUTBUF ──► clk_out (30 fF, gated by oe)
      │      ▲          │  (accumulator and          │ band        │
      │      │          │   sigma-delta)             │             │
      │      └──────────┴──── div ◄── SWALLOW ◄── PRESCALER 4/5 ◄──┘ clk_fb
 BIAS (beta multiplier) ──► CP, vcm            pll_ctrl (APB, sequencer, band search, trim, lock)
```

## Where the figures come from

No block is drawn on ASAP7, so every transistor figure comes from a schematic. Each schematic is simulated in ngspice with the kit's BSIM-CMG models, junction areas, 0.15 fF of estimated wire load on every net (doubled in the rows marked wire 2), and ideal resistors and capacitors scaled by ±15% at the corners. Each figure is marked with its source:

| Source | Meaning |
|---|---|
| transistor loop | The whole PLL on transistors in one ngspice run, with the integral path's SystemVerilog in the loop |
| schematic | A block bench on transistors |
| model | The z-domain loop model, fitted at the same corner to block benches on the same schematics, with the controller's SystemVerilog closed around it |
| logic | The controller alone, in logic simulation or the OpenROAD flow |

The corners are tt (0.7 V, 25 °C), ss (0.665 V, 125 °C, passives at 1.15) and ff (0.735 V, -40 °C, passives at 0.85). The oscillator bench also runs each corner at both ends of the temperature range. ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter and phase noise are estimates from simulated sensitivities and device noise. The kit's model cards set no noise parameters, so BSIM-CMG's defaults apply to every noise figure.

## Summary

These are the worst figures over the corners and wire loads where each was run. The frequency, overlap and fine-step rows come from the oscillator bench on the shipped ring, and the spur, agreement and power rows from the transistor loop on the shipped circuits. The model, static phase error and flow rows come from the clean-clone CI check of commit d36e284, or of commit ed55c52 for the flow, which gave the same figures to the last printed digit. Those rows are of the circuits and controller before the ring's repair, the steering pump and the stacked bias. The table of every row at every corner and both wire loads, from the same check of commit ed55c52, is under "Figures at every corner".

| Parameter | Condition | Limit | Worst figure | Source | Run |
|---|---|---|---|---|---|
| Output frequency | N = 12 to 20 | 3.0 to 5.0 GHz | covered at every corner | schematic | osc bench, corner runs on the shipped ring of commit fd94bb6 (`signoff sim signoff/pll.toml osc --corner tt,ss,ff`, DCO note) |
| Lowest frequency (band 0, fine 0) | | at most 3.0 GHz | 2.708 GHz | schematic | ff, -40 °C, wire 1, same runs |
| Highest frequency (band 31, fine 1023) | | at least 5.0 GHz | 5.509 GHz | schematic | ss, 125 °C, wire 2, same runs |
| Overlap of adjacent bands | | at least 5% | 5.95% (5.75% once the band edge has settled) | schematic | ss, 125 °C, wire 1, same runs (settled reading from a development deck of commit bd8ee6c, DCO note) |
| Fine step | | at most 0.05% | 0.0316% | schematic | ff, -40 °C, wire 2, same runs |
| Cold start, band search and trim included | any N | at most 5 µs | 4.816 µs | model | ss, clean-clone CI check of commit d36e284 (4.852 µs over 32 divider phases, `make cold-sweep` on commit cea15be) |
| Relock after N ± 1, band step included | | at most 1 µs | 0.984 µs | model | ff, wire 2, same run (the repaired ring misses the row, see Limitations) |
| Bandwidth after trim | every band and pump code reached | 7 to 13 MHz | 9.54 to 12.35 MHz | model | tt, and ss with wire 2, same run |
| Peaking | | at most 1.5 dB | 0 dB | model | every corner, same run |
| Integrated jitter, 1 to 125 MHz | | at most 5 ps rms | 3.07 ps | model with transistor noise (estimate) | ss, same run |
| Reference spur | in lock, noiseless | at most -35 dBc | -60.9 dBc | transistor loop | tt, wire 2, loop bench's six corner runs at 4 ps on the shipped circuits (commit 703eee5, and commit a4a1339 for ff with wire 1, loop bench note) |
| Static phase error | 50 seeds of 20 mV mismatch, mean + 3 sigma | at most 15 ps | 4.43 ps | schematic | ss, wire 2, clean-clone CI check of commit d36e284 |
| Model against transistors, phase step | first 15 cycles | at most 20% | 20.6%, unmet (see Limitations) | model and transistor loop | ss, wire 2, same runs as the spur |
| Power of the analog core at 5 GHz | | at most 13 mW (tt) | 0.726 mW at tt, 1.030 mW at ff with wire 2 | transistor loop | same runs as the spur |
| Routing violations of the controller | stock OpenROAD flow | 0 | 0 | logic | bench `flow`, clean-clone CI check of commit ed55c52 (flow note) |
| Setup slack of the controller | kit's slow and fast corners, 5% derate | at least 0 | +0.082 ns | logic | slow corner, same run |
| Hold slack of the controller | kit's slow and fast corners, 5% derate | at least 0 | +0.025 ns | logic | fast corner, same run |

## Pins

### Analog core (`pll_core`)

The core is a SPICE subcircuit (`circuits/pll_core.sp`). Every digital input is a full-swing CMOS level at vdd, and every digital input of a block passes an inverter of the kit's INVx1 size inside the block.

| Pin | Direction | Function |
|---|---|---|
| ref | in | Reference clock, 250 MHz, full swing |
| en | in | Bias enable (from bias_en) |
| osc_en | in | Ring enable. Low stops the ring |
| pfd_en | in | PFD enable. Low holds both PFD flops in reset |
| cp_en | in | Pump enable. Low turns both pump currents off |
| force_up, force_dn | in | Force the pump's down or up current for the trim, with the PFD disabled |
| icp[5:0] | in | Pump current code, 1.05 µA a step at tt (1.25 µA at ss, 0.97 µA at ff) |
| band[4:0] | in | Ring band, 0 slowest |
| fine[9:0] | in | Ring fine code, 0 slowest |
| m[2:0], a[1:0] | in | Divider ratio, N = 4M + A |
| oe | in | Output enable. clk_out starts and stops on whole cycles |
| early | out | Sampler decision, high when div leads ref. It changes after the rising edge of ref |
| div | out | Divided clock, f_out / N |
| clk_out | out | Output clock into the 30 fF clock tree |
| vctl | inout | Loop control voltage, for observation only |
| vdd, vss | supply | 0.7 V ±5% |

### Controller (`pll_ctrl`)

| Pin | Direction | Function |
|---|---|---|
| ref_clk | in | Reference clock, 250 MHz. The register block, the sequencer and the integral path run on it |
| rst_n | in | Asynchronous reset, active low, released synchronously in each clock domain |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB requester's signals, on ref_clk |
| prdata[31:0], pready, pslverr | out | APB completer's signals. pready is always high |
| early | in | Sampler decision from the core, retimed on the falling edge of ref_clk |
| div | in | Divided clock from the core, which clocks the frequency counter and the divider's ratio registers |
| bias_en, osc_en, pfd_en, cp_en, force_up, force_dn | out | Block enables and the trim's forced pump points |
| band[4:0], fine[9:0], icp[5:0] | out | Codes in use |
| m[2:0], a[1:0] | out | Divider ratio, loaded on a falling edge of div |
| oe | out | Output enable: high from lock to loss of lock, or while CTRL.force_oe is set |
| lock | out | Lock flag, as STATUS.lock |

## Registers

Every register is 32 bits wide at a word address. A read of an unused bit returns 0. An access to an unmapped address, or a write of DIVN outside 12 to 20, answers PSLVERR and changes nothing.

| Register | Offset | Bits | Field | Reset | Access | Function |
|---|---|---|---|---|---|---|
| CTRL | 0x00 | 0 | enable | 0 | RW | Starts a calibration and the loop. Clearing it stops everything |
| | | 1 | auto_recal | 0 | RW | Calibrate again after a loss of lock |
| | | 2 | manual | 0 | RW | The codes come from writes to BAND, FINE and ICP |
| | | 3 | force_oe | 0 | RW | Hold oe high whatever the lock state |
| DIVN | 0x04 | 4:0 | n | 16 | RW | Ratio N, 12 to 20 |
| STATUS | 0x08 | 0 | lock | 0 | R | Lock declared |
| | | 1 | lol | 0 | R, W1C | Loss of lock since last cleared, or no lock within 500 cycles of the start of acquisition or of a DIVN write |
| | | 2 | cal_done | 0 | R | Band search and trim finished |
| | | 3 | cal_fail | 0 | R | No band reaches N f_ref, or the trim found no usable pump gain |
| | | 4 | fine_sat | 0 | R | Fine code at 0 or 1023 |
| | | 11:8 | state | 0 | R | 0 off, 1 bias wait, 2 band search, 3 trim, 4 acquisition, 5 locked, 6 calibration failed, 7 manual |
| BAND | 0x0C | 4:0 | band | 16 | RW | Band in use. Writable in manual mode |
| FINE | 0x10 | 9:0 | fine | 512 | RW | Fine code in use (its integer part). Writable in manual mode |
| ICP | 0x14 | 5:0 | icp | 21 | RW | Pump code in use. Writable in manual mode |
| CALCFG | 0x18 | 3:0 | band_log2 | 6 | RW | log2 of the band search's count window in reference cycles |
| | | 7:4 | trim_log2 | 8 | RW | log2 of the trim's count window at each point |
| | | 25:16 | band_step | 256 | RW | Fine code change for one band step, in fine LSBs. It spans 114 to 457 LSB over the corners, and the controller cannot measure it (see Bring-up) |
| LOOPCFG | 0x1C | 2:0 | ki_acquire | 0 | RW | Integral gain at the start, 8 LSB shifted right by this |
| | | 6:4 | ki_lock | 7 | RW | Integral gain in lock, 8 LSB shifted right by this (1/16 LSB) |
| | | 11:8 | lock_log2 | 6 | RW | log2 of the lock window in reference cycles |
| | | 15:12 | lock_tolerance | 2 | RW | Fine code tolerance of the lock window, ± LSB |
| COUNT | 0x20 | 15:0 | count | 0 | R | Last divided-cycle count of the band search |
| TRIMUP | 0x24 | 15:0 | trim_up | 0 | R | Trim count with the pump forced to speed the ring up |
| TRIMDN | 0x28 | 15:0 | trim_down | 0 | R | Trim count with the pump forced to slow the ring down |

BAND, FINE and ICP read the codes that the controller drives. CALCFG and LOOPCFG take effect at the next calibration.

## Operation

After CTRL.enable is set, the controller waits 25 reference cycles for the bias, then searches the band. The search is binary over the five band bits, with the fine code at mid-scale and vctl at its rest point, each step counting divided cycles over 64 reference cycles. It then counts the neighbouring band on the side of the target and keeps the nearer of the two, and sets the fine code where a line through the last two counts meets the target, within half a band step of mid-scale. The trim follows. With the PFD off, the pump is forced to each side at code 6, the divided cycles are counted over 256 reference cycles at each point, and the pump code is set from the difference, so that the loop gain hits its target whatever the resistor, the bias current and the ring's gain. In acquisition the PFD runs at once and the integral path after 8 cycles, so that the proportional path pulls in the phase before the first decision counts. The integral gain starts at 8 LSB a cycle and halves at every sign change of the sampler's decisions until it reaches 1/16 LSB, and lock is declared once the fine code has held within ±2 LSB for 64 cycles. oe rises in the next cycle.

When you write DIVN with a change of one, the loop normally relocks with oe high and without a calibration. The fine code moves first by half the band step, and if it saturates the band steps by one. A change between 12 and 13 can miss lock, and then the relock watchdog (below) sets STATUS.lol and searches the bands again with oe low. A larger change runs the band search again, with the pump code held and oe low until lock, and acquisition again starts from the interpolated fine code. Loss of lock (64 decisions of one sign, or a saturated fine code with no band left) lowers oe and sets STATUS.lol, and with auto_recal set starts a new calibration. An acquisition that has not locked 500 cycles after it began, or after a DIVN write, sets STATUS.lol too and searches the bands again, with a trim when auto_recal is set. The search repeats, about every 3.7 µs without auto_recal and every 5.8 µs with it, until the loop locks or you clear CTRL.enable, and cal_fail is not set by it. After a loss of lock without auto_recal, acquisition goes on without the watchdog, so STATUS.lock is then the flag to watch.

## Bring-up

You bring the PLL up with three writes and a wait:

1. Release rst_n, then write CALCFG with the band step in bits 25:16, and 8 and 6 in bits 7:4 and 3:0. The band step is the fine-code change that equals one band. It is 230 LSB at tt, from the oscillator bench, and spans 114 LSB (ff) to 457 LSB (ss) at the top of a band over the corners (logic note, design failures). The controller cannot measure it, so one value is written whatever the chip's corner, and the relock figures hold only with the value of the chip's own corner. The reset value of 256 is a placeholder.
2. Write DIVN with N.
3. Write CTRL with enable and auto_recal (0x3).
4. Poll STATUS until lock is set. A cold start takes at most 5 µs (1250 reference cycles).
5. Read BAND, FINE and ICP for the codes in use, and COUNT, TRIMUP and TRIMDN for the calibration's last counts.

`scripts/bringup.py` runs this sequence on the controller in logic simulation, closed around the loop model at the corner of a fit, and reports each step. The bring-up guide (`doc/bringup.md`) describes it, with the errors it gives and what to do when the PLL does not lock.

## Figures at every corner

The table below comes from the clean-clone CI check of commit ed55c52, on the circuits before the ring's repair, the steering pump and the stacked bias. No sign-off run of the shipped circuits has regenerated it yet, so its oscillator, loop, model and block rows are not the shipped circuits' figures, which the Summary and the block notes give.

<!-- margin table: generated by scripts/margin_table.py, do not edit by hand -->
Generated by scripts/margin_table.py from spec/values.csv of the clean-clone CI check of commit ed55c52 (SIGNOFF OPEN).
The margin is the distance to the nearer limit in percent of that limit's size (of the dB figure for the spur), negative when missed. Flags and failure counts show met or missed. Stretch rows are left out.

| Row | Corner | Temperature | Limit | Wire 1 | Margin (%) | Wire 2 | Margin (%) | From | Note |
|---|---|---|---|---|---|---|---|---|---|
| route_violations | tt | corner's | ≤ 0 | 0 | met |  |  | logic flow |  |
| setup_slack | tt | corner's | ≥ 0 ns | 0.0818 | met |  |  | logic flow |  |
| hold_slack | tt | corner's | ≥ 0 ns | 0.0247 | met |  |  | logic flow |  |
| lock_tt | tt | corner's | ≥ 1 | 1 | met |  |  | transistor loop |  |
| lock | tt | corner's | ≥ 1 | 1 | met | 1 | met | transistor loop | wire 1: bench log (signoff: not measured) |
| lock | ss | corner's | ≥ 1 | 1 | met | 1 | met | transistor loop | wire 1: bench log (signoff: not measured) |
| lock | ff | corner's | ≥ 1 | — | — | 1 | met | transistor loop | wire 1: no value in this run |
| spur | tt | corner's | ≤ -35 dBc | -63.79 | 82.3 | -64.49 | 84.2 | transistor loop | wire 1: bench log (signoff: not measured) |
| spur | ss | corner's | ≤ -35 dBc | -73.52 | 110.1 | -65.32 | 86.6 | transistor loop | wire 1: bench log (signoff: not measured) |
| spur | ff | corner's | ≤ -35 dBc | — | — | -62.95 | 79.9 | transistor loop | wire 1: no value in this run |
| power | tt | corner's | ≤ 13 mW | 0.6716 | 94.8 | 0.6786 | 94.8 | transistor loop |  |
| agreement | tt | corner's | ≤ 20 % | 6.909 | 65.5 | 6.986 | 65.1 | transistor loop | wire 1: bench log (signoff: not measured) |
| agreement | ss | corner's | ≤ 20 % | 1.502 | 92.5 | 8.783 | 56.1 | transistor loop | wire 1: bench log (signoff: not measured) |
| agreement | ff | corner's | ≤ 20 % | — | — | 6.578 | 67.1 | transistor loop | wire 1: no value in this run |
| range_low | tt | -40 °C | ≤ 3 GHz | 1.747 | 41.8 | 1.746 | 41.8 | schematic |  |
| range_low | tt | 125 °C | ≤ 3 GHz | 1.587 | 47.1 | 1.586 | 47.1 | schematic |  |
| range_low | ss | -40 °C | ≤ 3 GHz | 1.136 | 62.1 | 1.135 | 62.2 | schematic |  |
| range_low | ss | 125 °C | ≤ 3 GHz | 1.043 | 65.2 | 1.042 | 65.3 | schematic |  |
| range_low | ff | -40 °C | ≤ 3 GHz | 2.627 | 12.4 | 2.625 | 12.5 | schematic |  |
| range_low | ff | 125 °C | ≤ 3 GHz | 2.379 | 20.7 | 2.377 | 20.8 | schematic |  |
| range_high | tt | -40 °C | ≥ 5 GHz | 7.871 | 57.4 | 7.722 | 54.4 | schematic |  |
| range_high | tt | 125 °C | ≥ 5 GHz | 7.422 | 48.4 | 7.267 | 45.3 | schematic |  |
| range_high | ss | -40 °C | ≥ 5 GHz | 5.819 | 16.4 | 5.699 | 14.0 | schematic |  |
| range_high | ss | 125 °C | ≥ 5 GHz | 5.62 | 12.4 | 5.491 | 9.8 | schematic |  |
| range_high | ff | -40 °C | ≥ 5 GHz | 10.36 | 107.2 | 10.18 | 103.6 | schematic |  |
| range_high | ff | 125 °C | ≥ 5 GHz | 9.578 | 91.6 | 9.398 | 88.0 | schematic |  |
| band_overlap | tt | -40 °C | ≥ 5 % | 11.8 | 136.1 | 11.86 | 137.2 | schematic |  |
| band_overlap | tt | 125 °C | ≥ 5 % | 10.66 | 113.1 | 10.71 | 114.2 | schematic |  |
| band_overlap | ss | -40 °C | ≥ 5 % | 8.309 | 66.2 | 8.358 | 67.2 | schematic |  |
| band_overlap | ss | 125 °C | ≥ 5 % | 7.652 | 53.0 | 7.699 | 54.0 | schematic |  |
| band_overlap | ff | -40 °C | ≥ 5 % | 16.91 | 238.2 | 16.97 | 239.4 | schematic |  |
| band_overlap | ff | 125 °C | ≥ 5 % | 14.94 | 198.7 | 15 | 199.9 | schematic |  |
| fine_step | tt | -40 °C | ≤ 0.05 % | 0.03857 | 22.9 | 0.03518 | 29.6 | schematic |  |
| fine_step | tt | 125 °C | ≤ 0.05 % | 0.02932 | 41.4 | 0.02938 | 41.2 | schematic |  |
| fine_step | ss | -40 °C | ≤ 0.05 % | 0.02916 | 41.7 | 0.02932 | 41.4 | schematic |  |
| fine_step | ss | 125 °C | ≤ 0.05 % | 0.02676 | 46.5 | 0.02684 | 46.3 | schematic |  |
| fine_step | ff | -40 °C | ≤ 0.05 % | 0.04109 | 17.8 | 0.0414 | 17.2 | schematic |  |
| fine_step | ff | 125 °C | ≤ 0.05 % | 0.03308 | 33.8 | 0.03312 | 33.8 | schematic |  |
| static_phase_error | tt | corner's | ≤ 15 ps | 2.126 | 85.8 | 3.166 | 78.9 | schematic |  |
| static_phase_error | ss | corner's | ≤ 15 ps | 2.922 | 80.5 | 4.434 | 70.4 | schematic |  |
| static_phase_error | ff | corner's | ≤ 15 ps | 1.8 | 88.0 | 2.279 | 84.8 | schematic |  |
| cold_start | tt | corner's | ≤ 5 us | 4.764 | 4.7 | 4.772 | 4.6 | model |  |
| cold_start | ss | corner's | ≤ 5 us | 4.816 | 3.7 | 4.768 | 4.6 | model |  |
| cold_start | ff | corner's | ≤ 5 us | 4.74 | 5.2 | 4.74 | 5.2 | model |  |
| relock | tt | corner's | ≤ 1 us | 0.968 | 3.2 | 0.98 | 2.0 | model |  |
| relock | ss | corner's | ≤ 1 us | 0.892 | 10.8 | 0.972 | 2.8 | model |  |
| relock | ff | corner's | ≤ 1 us | 0.956 | 4.4 | 0.984 | 1.6 | model |  |
| bandwidth | tt | corner's | ≥ 7 and ≤ 13 MHz | 11.02 | 15.2 | 10.59 | 18.5 | model |  |
| bandwidth | ss | corner's | ≥ 7 and ≤ 13 MHz | 11.79 | 9.3 | 12.35 | 5.0 | model |  |
| bandwidth | ff | corner's | ≥ 7 and ≤ 13 MHz | 10.44 | 19.7 | 10.89 | 16.2 | model |  |
| peaking | tt | corner's | ≤ 1.5 dB | 0 | 100.0 | 0 | 100.0 | model |  |
| peaking | ss | corner's | ≤ 1.5 dB | 0 | 100.0 | 0 | 100.0 | model |  |
| peaking | ff | corner's | ≤ 1.5 dB | 0 | 100.0 | 0 | 100.0 | model |  |
| jitter | tt | corner's | ≤ 5 ps | 2.852 | 43.0 | 2.871 | 42.6 | model |  |
| jitter | ss | corner's | ≤ 5 ps | 3.073 | 38.5 | 2.991 | 40.2 | model |  |
| jitter | ff | corner's | ≤ 5 ps | 2.598 | 48.0 | 2.7 | 46.0 | model |  |
| logic_bench | tt | corner's | ≤ 0 | 0 | met |  |  | logic bench |  |
| logic_cases | tt | corner's | ≥ 6 | 15 | 150.0 |  |  | logic bench |  |
| reset_unknown | tt | corner's | ≤ 0 | 0 | met |  |  | logic bench |  |
| sampler_sign | tt | -40 °C | ≤ 0 | 0 | met |  |  | schematic |  |
| sampler_sign | tt | 125 °C | ≤ 0 | 0 | met |  |  | schematic |  |
| sampler_sign | ss | -40 °C | ≤ 0 | 0 | met |  |  | schematic |  |
| sampler_sign | ss | 125 °C | ≤ 0 | 0 | met |  |  | schematic |  |
| sampler_sign | ff | -40 °C | ≤ 0 | 0 | met |  |  | schematic |  |
| sampler_sign | ff | 125 °C | ≤ 0 | 0 | met |  |  | schematic |  |
| pump_scaling | tt | corner's | ≤ 2.5 % | 0.5669 | 77.3 | 0.5669 | 77.3 | schematic |  |
| pump_scaling | ss | corner's | ≤ 2.5 % | 1.179 | 52.9 | 1.179 | 52.9 | schematic |  |
| pump_scaling | ff | corner's | ≤ 2.5 % | 0.5172 | 79.3 | 0.5172 | 79.3 | schematic |  |
<!-- margin table: end -->


## Plots

Each plot is a small PNG generated by a committed script from the run it names.

| Plot | Generator | Run |
|---|---|---|
| ![Tuning curves](tuning_curves.png) Every band's frequency against the fine code at tt, ss and ff, at -40 and 125 °C | `scripts/plot_tuning.py` | osc bench of the clean-clone CI check of commit d36e284 |
| ![Lock transient](lock_transient_tt.png) Phase error, fine code and vctl of the transistor loop at tt | `scripts/plot_lock.py` | loop bench, development run 6 at tt (loop bench note) |
| ![Phase noise by source](phase_noise_by_source.png) Output phase noise by source, with each source's integrated jitter | `scripts/plot_noise.py` | model bench, the worst case of the jitter estimate (model note) |

## Power

| Part | tt | tt, wire 2 | ss | ss, wire 2 | ff | ff, wire 2 | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Analog core at 5 GHz (ring, buffer into 30 fF, divider, PFD, sampler, pump, bias) | 0.726 mW | 0.733 mW | 0.564 mW | 0.571 mW | 1.023 mW | 1.030 mW | transistor loop | loop bench's six corner runs at 4 ps on the shipped circuits (commit 703eee5, and commit a4a1339 for ff with wire 1, loop bench note) |
| Ring alone at its 5 GHz code | 0.467 mW | | 0.306 mW at 125 °C | | 0.717 mW at -40 °C | | schematic | osc bench of commit fd94bb6, DCO note |
| Controller `pll_ctrl`, vectorless | | | 0.758 mW at the kit's slow corner | | 1.200 mW at the kit's fast corner | | logic (routed, OpenSTA's default activity) | bench `flow`, clean-clone CI check of commit ed55c52 (flow note) |

The power row of the specification is judged at tt against 13 mW on the analog core, from the transistor loop. The controller has no tt figure, because the flow times it at the kit's slow and fast libraries only. Added at its fast-corner figure, the PLL comes to 1.93 mW at tt. The vectorless figure moves far more than the logic does between versions of the controller (flow note), and it is no prediction of the draw under a real workload.

## Limitations

- A one-code step of the fine code across a unit boundary moves the ring's phase by up to 0.98 LSB at tt, 1.21 LSB at ss and 0.55 LSB at ff over the next reference cycle (bench `carry` on commit 1cd9834, carry bench note), against the project's own 0.5 LSB row. The transistor loop with its fine target on the boundary from 703 to 704 locks, and a crossing moves its phase error by at most 0.95 ps (loop bench note).
- A change of N by one relocks in 1.012 to 1.044 µs at tt and ss in the model, against the 1 µs row (model bench of commit 290f0e8).
- A change between 12 and 13 can miss lock. The fine code's move of half the band step falls short of the 1/N that the change needs, and at 125 °C a change from 13 to 12 was caught only by the relock watchdog (design review, R-1), which relocks the loop through a band search with lol set and oe low (see Operation).
- The band step in CALCFG spans 114 to 457 LSB over the corners, and the controller cannot measure it. The model bench computes it from each corner's own fit, so its relock figures hold only when CALCFG holds the band step of the chip's own corner.
- Mismatch of the fine units' varactors is not simulated. A reviewer's estimate puts backward steps at a large share of unit boundaries at 20 mV a sigma (design review, R15-2).
- The model's agreement with the transistor loop at ss with wire 2 misses the 20% row, with 20.6% in the loop bench's run of commit 703eee5 and 20.9% in the clean-clone CI check of commit 782888b (loop bench note).
- The transistor loop runs at a 4 ps step at every corner. Its settling time and spur differ from those of 2 ps runs by more than the step was to show (loop bench note, Step and the ff stop).
- The cold-start row is judged in CI from one divider phase a start. Outside CI, `make cold-sweep` runs every N over 32 initial and 32 release phases on the tt, ss and ff fits with both wire loads, and the worst start there is 4.852 µs (ss, model note). Relocks are simulated from one phase each.
- The model's fit of the top band's fine weights is off at ss with fast passives and wire 2, where its agreement with the transistor loop is 94%. The loop itself locks there.

The pending list of the sign-off configuration (`signoff/pending`) holds every open row with its reason, and every sign-off run prints it.
