# Clock output buffer

The buffer takes one node of the ring oscillator and gives two full-swing clocks. clk_fb drives the prescaler and always runs. clk_out drives the 30 fF clock tree and runs only while oe is high. Both are in phase with the ring node.

The ring node swings from 0 to the starved ring supply, which sits 50 to 150 mV below vdd. The first inverter restores the swing. Its NMOS is an lvt device with twice the fins of its rvt PMOS, which puts the switching threshold at 0.29 V at tt (0.27 V at ss, 0.30 V at ff), close to the middle of the reduced swing in every corner. Its input presents about 0.2 to 0.3 fF at either rail and 1.8 fF at mid-swing to the ring, from a small-signal AC run at tt at 1 GHz (not committed). An inverter of nfin 4/3 after it drives clk_fb.

The gate is a static master-slave flop on the falling edge of the restored clock, followed by a NAND and a three-stage tapered chain (nfin 5/5, 12/14, 36/40). The master follows the buffered oe while the clock is high and the slave passes it while the clock is low. The enable into the NAND therefore changes only at the start of a low phase, when the NAND output is already held off, so clk_out always carries whole high phases. If oe changes right at the sampling edge, the master has most of the low phase to settle before the next rising edge.

Both latches are reset to the disabled state once oe has been low for about 1.4 ns at tt. A 500 kOhm resistor and a 4 fF capacitor time the low enable, and two inverters square the slow edge into late and lateb, which drive a two-fin PMOS on the master and a two-fin NMOS on the slave. The delay is longer than one period of the slowest ring clock (0.44 ns at 2.25 GHz) plus the flop delay, so in operation the reset asserts only after the flop has already closed the gate and never cuts a pulse. When oe rises, the 3-fin PMOS recharges the capacitor and the reset releases within a few gate delays, before the master can pass the new enable. At power-up oe is low, so the operating point holds both latches reset and the gate starts closed in either phase of the ring.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | input | Ring node, 0 to the ring supply, 2.25 to 7.3 GHz |
| oe | input | Output enable, active high, asynchronous to the ring. Buffered by a kit-sized inverter |
| clk_out | output | Gated clock into the clock tree, in phase with in, low while oe is low |
| clk_fb | output | Ungated clock to the prescaler, in phase with in, sized for about nfin 6 of gate |
| vdd, vss | supply | 0.7 V and ground |

When oe rises, the first pulse of clk_out comes from the ring cycle after the next falling edge of in. When oe falls, the ring cycle that is high at that moment completes, and at most one more follows. The buffer contains 46 transistors (194 fins), a 500 kOhm resistor and a 4 fF capacitor.

## Measured figures

Every figure below comes from the characterization bench (benches/outbuf.sp), which feeds a 0 to vdd - 0.12 V trapezoid with 25 ps edges through 1 kOhm, loads clk_out with 30 fF and clk_fb with a kit-sized inverter, and runs 22 cycles at each of 3, 5 and 7 GHz. Delays are from in at half its swing to the output at vdd/2. Edges are 20 to 80% of vdd. Power is the average vdd current times vdd over eight cycles with oe high. The columns are the three corners at wire = 1 and tt at wire = 2.

| Figure | Frequency | tt | ss | ff | tt, wire 2 |
|---|---|---|---|---|---|
| Delay, rising (ps) | 5 GHz | 47.5 | 63.5 | 36.5 | 51.2 |
| Delay, falling (ps) | 5 GHz | 48.2 | 64.4 | 37.2 | 52.2 |
| clk_out rise time (ps) | 5 GHz | 14.7 | 22.6 | 9.8 | 14.7 |
| clk_out fall time (ps) | 5 GHz | 13.0 | 18.7 | 9.2 | 13.0 |
| clk_out duty cycle (%) | 3 GHz | 50.2 | 50.3 | 50.2 | 50.3 |
| clk_out duty cycle (%) | 5 GHz | 50.4 | 50.5 | 50.4 | 50.5 |
| clk_out duty cycle (%) | 7 GHz | 50.5 | 50.6 | 50.5 | 50.7 |
| clk_fb duty cycle (%) | 5 GHz | 51.4 | 52.0 | 51.0 | 51.6 |
| clk_fb delay (ps) | 5 GHz | 13.5 | 16.1 | 11.3 | 15.1 |
| Power (uW) | 3 GHz | 64 | 57 | 74 | 66 |
| Power (uW) | 5 GHz | 107 | 94 | 123 | 110 |
| Power (uW) | 7 GHz | 150 | 132 | 172 | 154 |
| clk_out peak with oe low (mV) | all | 0.01 | 0.02 | 0.01 | 0.01 |

Delays and edges do not change with frequency by more than 0.2 ps. The power at 5 GHz is 107 uW at tt against a budget of 1.5 mW. The rise time at ss (22.6 ps) is over the 20 ps aim, which holds at tt.

The duty cycle depends on how far the ring supply sits below vdd. With the same bench at tt and its droop parameter set to 0.05, 0.12 and 0.15 V, the duty cycle of clk_out at 5 GHz is 51.7% for a 50 mV drop, 50.4% for 120 mV and 49.7% for 150 mV (52.4%, 50.5% and 49.6% at 7 GHz).

### Wire load and crossings

At tt, doubling the wire load slows the 5 GHz edge into 30 fF from 14.66 to 14.74 ps (rising) and from 12.96 to 13.03 ps (falling), and adds 3.8 ps of delay. The runs below are `make wire-figures` and `make crossings` of the bench on the circuits of commit 655b1a4, with the flop reset (`scripts/crossings.py --block outbuf` at tt, tt with wire 2, ss, ff and the eight crossings, 9 to 12 s of CPU a run). Every figure of the tables above and below came out as on the circuits of commit 01f213f, before the reset, to the digits printed.

| Crossing, wire | Delay, rising (ps) | clk_out rise (ps) | clk_out fall (ps) | Duty at 5 and 7 GHz (%) | Power at 5 GHz (uW) | clk_out peak, oe low (mV) |
|---|---|---|---|---|---|---|
| ss, 0.665 V, -40 °C, 1 | 56.7 | 18.0 | 16.1 | 50.3, 50.4 | 94 | 0.005 |
| same, 2 | 61.7 | 18.1 | 16.2 | 50.5, 50.6 | 96 | 0.006 |
| ff, 0.665 V, 125 °C, 1 | 46.3 | 13.7 | 12.1 | 50.4, 50.5 | 101 | 0.020 |
| same, 2 | 49.6 | 13.8 | 12.2 | 50.4, 50.6 | 103 | 0.021 |
| ss, 0.665 V, 125 °C, passives 0.85, 1 | 63.5 | 22.6 | 18.7 | 50.5, 50.6 | 94 | 0.015 |
| same, 2 | 68.9 | 22.8 | 18.9 | 50.7, 51.0 | 97 | 0.016 |
| ff, 0.735 V, -40 °C, passives 1.15, 1 | 36.5 | 9.7 | 9.2 | 50.4, 50.5 | 123 | 0.009 |
| same, 2 | 39.1 | 9.8 | 9.2 | 50.4, 50.5 | 126 | 0.011 |

The reset's resistor and capacitor act only while oe is low, so the crossings of passives repeat the ss and ff corners to the last digit. Its slowest edge is the 22.8 ps rise at ss and 125 °C with wire 2, over the 20 ps aim, as at the ss corner.

## Output gate test

The gate test checks that clk_out never gives a short pulse when oe changes. Run it from the repository root:

    python3 scripts/outbuf_gate.py [--frequency GHZ] [--corner tt|ss|ff] [--wire 2] [--sweep FIRST LAST]

The script writes benches/outbuf_gate.sp with 20 toggles of oe at seeded random phases of the ring cycle (seed 20261, 3 to 7 cycles apart, 20 ps edges), runs it through scripts/spice.py and reads clk_out, clk_fb and oe. It fails if any high or low time of clk_out or clk_fb, measured at vdd/2, is shorter than 40% of the ring period, if clk_out gives no pulse, if clk_fb misses a cycle, or if clk_out rises after oe has been low for two whole cycles. With --sweep, the toggles step evenly across the given phases instead, which you can use to walk oe through the sampling edge. The pulse measurement is unit tested in tests/test_outbuf_gate.py.

| Run (benches/outbuf_gate.sp) | Shortest pulse (ps) | Shortest gap (ps) | Pulses | Limit (ps) | CPU (s) | Result |
|---|---|---|---|---|---|---|
| tt, 5 GHz | 100.6 | 99.1 | 50 | 80.0 | 18 | pass |
| tt, 3 GHz | 167.3 | 165.7 | 51 | 133.3 | 39 | pass |
| tt, 7 GHz | 72.1 | 70.5 | 49 | 57.1 | 20 | pass |
| ss, 5 GHz | 100.8 | 98.8 | 50 | 80.0 | 23 | pass |
| ff, 5 GHz | 100.6 | 99.1 | 50 | 80.0 | 21 | pass |
| tt, wire 2, 5 GHz | 100.9 | 98.9 | 51 | 80.0 | 25 | pass |
| tt, 5 GHz, sweep 0.755 to 0.785 | 100.7 | 99.1 | 38 | 80.0 | 17 | pass |

The gate test also fails if clk_out rises above 10% of vdd from the start of the run until oe first rises, and the benches carry no initial condition. The runs below are `python3 scripts/outbuf_gate.py` with the options shown. The first row ran on the circuit of commit 1edfd88, which has no reset, and the others on commit a870e63. CPU is the user time of the whole run.

| Run | Commit | Peak before oe rises (mV) | Shortest pulse (ps) | Shortest gap (ps) | CPU (s) | Result |
|---|---|---|---|---|---|---|
| tt, 5 GHz | 1edfd88 | 714 | 100.64 | 99.06 | 12.7 | fail |
| tt, 5 GHz | a870e63 | 0.01 | 100.64 | 99.07 | 13.0 | pass |
| tt, 5 GHz, --ring-start high | a870e63 | 0.01 | 100.66 | 99.07 | 13.0 | pass |
| ss, 5 GHz | a870e63 | 0.02 | 100.83 | 98.79 | 12.4 | pass |
| ff, 5 GHz | a870e63 | 0.01 | 100.64 | 99.12 | 12.2 | pass |

The older gate rows above predate the reset and were not rerun on commit a870e63. The characterization bench was rerun with the reset at every corner and crossing (previous section).

The sweep steps oe by 0.3 ps across the sampling edge. Within it, the first enabled pulse moves by one whole cycle between two adjacent toggles, and every pulse stays between 100.69 and 100.78 ps wide. The same test run on a copy of the buffer with oe wired straight to the NAND (not committed) failed with a 5.8 ps pulse at tt and 5 GHz, so the test detects a missing gate.

## Limitations

The gate starts closed only if oe has been low for the reset delay (about 1.4 ns at tt) before the ring starts, and a high pulse on oe much shorter than the recharge time of the timing capacitor shortens the next delay. The ring model in the benches is an ideal trapezoid, not the oscillator itself, and no noise, jitter or mismatch analysis was run. The characterization bench ran at ss and ff with wire = 2 only at the crossings above, and the gate test was not run at ss or ff at 3 or 7 GHz.

## Design failures

- The first output stage (nfin 20/20 after 3/3 and 8/8) gave a 27.9 ps rise and a 22.2 ps fall into 30 fF at tt. The PMOS of this kit is weaker than the NMOS at equal fins, and the stage was too small. The chain was resized to 5/5, 12/14 and 36/40, which gives 14.7 and 13.0 ps.
- After that resize the duty cycle of clk_out was 53.6% at 5 GHz and 55.0% at 7 GHz at tt, because the falling path was 7 ps slower than the rising one. The weak PMOS of the restoring inverter and the lone NAND pull-up both sit in the falling path. A 5:4 NMOS in the clock inverter, three-fin NAND pull-ups and a 36-fin final NMOS brought it to 50.4% and 50.5%.
- The first characterization bench gave negative falling delays at 5 and 7 GHz. Its measures started at a fixed time and caught the falling edge of clk_out left from the previous cycle, because the 48 ps delay is a large part of the period. Each measure now starts from the edge of in that causes it.
- Without an initial condition, the operating point left the flop enabled, and clk_out gave a 0.70 V pulse in the first cycle with oe low. The flop had no reset. Both latches are now reset once oe has been low for longer than a ring period, which the gate test checks from the start of every run. A reset on the slave while oe and the clock are both low was not used, because oe falling just before a rising edge would pull the enable low inside the high phase and cut the pulse.
- A deck written as the corner header followed by the bench lost its title line, because ngspice takes the first line of a deck as the title. The bench title was then read as a device line and the run aborted. The gate script puts the bench title first and the header after it.
