# DCO

The DCO is a three-stage ring that runs from a PMOS header. The header (pmos_slvt, nfin 55) connects vdd to the ring's own supply, and its gate is vctl. At the rest point (vctl = vdd - 0.35 V) it drops only about 50 mV, so the ring is lightly starved and most of the range comes from the capacitor banks. The first two stages are inverters and the third is a NOR that takes the enable. The stages use l = 40n to keep flicker noise down, at nfin 17. The output port out is the second stage's output, so its swing is the header's drain voltage (about 0.65 V at tt), not vdd.

The coarse bank puts binary capacitors of 1.45 fF × 2^k on every ring node, each through an NMOS switch to ground that is sized with its capacitor. A resistor of 320 kΩ / 2^k holds the node between capacitor and switch near ground while the switch is open. The fine bank sits on the first ring node (a) only. Bit k is one nmos_slvt varactor of 2^k fins, with its gate on the ring node and its source and drain on code net k. When a bit is set, its code net is at vdd and the varactor stays depleted, so a higher code switches less capacitance onto the ring. Every code net is driven by a second inverter sized with its varactor (3 fins per 16 varactor fins from bit 4 up, and 1, 1, 1 and 2 fins for bits 0 to 3). Every digital input is first buffered by a kit-sized inverter.

The block contains 81 transistors, 12 capacitors, 12 resistors and the wire capacitors.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctl | in, analog | Header gate. A lower vctl gives a higher frequency (rest point vdd - 0.35 V) |
| band3 to band0 | in | Coarse code, MSB first. A higher code gives a higher frequency |
| fine9 to fine0 | in | Fine code, MSB first. A higher code gives a higher frequency |
| en | in | High runs the ring. Low stops it with out low |
| out | out | Ring node for the clock buffer, swing from 0 to the header's drain voltage |
| vdd, vss | supply | |

The sign follows the loop sign table of the architecture. The pump sinks current from vctl when div lags, vctl falls and the ring speeds up.

While en is low, the NOR's series PMOS is open and a small NMOS holds the third node low, so the first node is high and out is low. This is a valid state of a running ring, so the ring starts within the first cycle when en rises. Every run of the osc bench starts from this state.

## Measured figures

All figures below come from benches/osc.sp at tt (0.70 V, 25 °C, wire = 1), with vctl held at vdd - 0.35 V through 10 kΩ and out loaded by a kit-sized inverter and an inverter of nfin 6. The bench walks 49 code steps in one transient. Each step is settled for 5 cycles and measured over 10 cycles (band edges and gain), 16 cycles (carries in band 0) or 40 cycles (carries in band 15). A design run at tt that held band 15, fine 511 for five consecutive 40-cycle windows gave frequencies within 0.0005% of each other.

| Figure | Value | Target |
|---|---|---|
| fmin_ghz (band 0, fine 0) | 2.225 | at most 2.25 |
| fmax_ghz (band 15, fine 1023) | 8.145 | at least 7.3 |
| overlap_min_pct | 14.90 | at least 5.5 |
| fine_step_max_pct (band 15, fine 1022 to 1023) | 0.0407 | at most 0.045 |
| fine_step_min_pct (smallest measured step) | 0.0122 | above 0 (monotonic) |
| kv_over_f_band0 (1/V, fine 512) | 0.933 | 0.5 to 2 |
| kv_over_f_band8 (1/V, fine 512) | 0.929 | 0.5 to 2 |
| kv_over_f_band15 (1/V, fine 512) | 0.842 | 0.5 to 2 |
| power_uw at 5.16 GHz (band 11, fine 1023) | 118 | at most 1500 |

The fine steps measured at the carries are listed below. A regular step in band 15 is about 0.03% at mid-scale and 0.04% at the top of the code, so the carries come out at about 0.4 to 0.5 LSB. The low bits carry slightly more than their binary share, because their code nets move less with the ring swing than those of the upper bits.

| Band | Step | Change (%) |
|---|---|---|
| 0 | 255 to 256 | 0.0138 |
| 0 | 511 to 512 | 0.0154 |
| 15 | 15 to 16 | 0.0122 |
| 15 | 255 to 256 | 0.0145 |
| 15 | 511 to 512 | 0.0137 |
| 15 | 1022 to 1023 | 0.0407 |

## Bands at tt

Frequencies from benches/osc.sp at tt, vctl at the rest point.

| Band | Fine 0 (GHz) | Fine 1023 (GHz) |
|---|---|---|
| 0 | 2.225 | 2.653 |
| 1 | 2.308 | 2.765 |
| 2 | 2.407 | 2.899 |
| 3 | 2.505 | 3.034 |
| 4 | 2.635 | 3.213 |
| 5 | 2.756 | 3.380 |
| 6 | 2.903 | 3.586 |
| 7 | 3.053 | 3.797 |
| 8 | 3.277 | 4.115 |
| 9 | 3.475 | 4.399 |
| 10 | 3.727 | 4.763 |
| 11 | 3.997 | 5.155 |
| 12 | 4.389 | 5.729 |
| 13 | 4.794 | 6.322 |
| 14 | 5.366 | 7.153 |
| 15 | 6.068 | 8.145 |

Kv/f is the frequency change for vctl at -10 mV and +10 mV from the rest point, divided by 20 mV and the mean frequency. It is nearly the same in every band, as the loop design assumes.

## Using the bench

You run the bench as a plain deck after the corner header. Its control block first runs step 1 alone, measures its period, and stretches the whole schedule by the ratio to the tt period when the ring is slower than at tt. A faster ring keeps the tt schedule. If any measured window runs past the end of its step, the bench prints no figures and names the step. At tt the bench took 7 min 40 s of CPU, which is well over the 3-minute aim. The required content alone (32 band edges of 15 cycles and the carries) needs about 200 ns of simulated time, and each ps of the transient costs about 1.6 ms with 85 transistors.

## Corners

The same bench was run at ss (0.665 V, 125 °C, rfactor = cfactor = 1.15, wire = 1) and at tt with wire = 2. It took 15 min 16 s of CPU at ss, because the schedule stretches with the slower ring, and 11 min 13 s at tt with wire = 2. Both runs used the bench before the change to its schedule described below, which does not alter a run whose schedule is stretched.

| Figure | tt | ss | tt, wire = 2 | Limit of the specification |
|---|---|---|---|---|
| fmin_ghz | 2.225 | 1.436 | 2.216 | at most 3.0 |
| fmax_ghz | 8.145 | 6.114 | 7.586 | at least 5.0 |
| overlap_min_pct | 14.90 | 6.80 (bands 14 and 15) | 14.64 | at least 5.0 |
| fine_step_max_pct | 0.0407 | 0.0352 | 0.0417 | at most 0.05 |
| fine_step_min_pct | 0.0122 | 0.0061 (band 15, 15 to 16) | 0.0128 | |
| kv_over_f_band0 | 0.933 | 0.517 | 0.933 | |
| kv_over_f_band8 | 0.929 | 0.522 | 0.930 | |
| kv_over_f_band15 | 0.842 | 0.448 | 0.858 | |

At ss Kv/f falls to about half its tt value and drops just below 0.5 per volt in band 15, because the header has less gate drive at the lower supply and higher threshold. The pump trim is meant to absorb this spread. The carry from 15 to 16 in band 15 shrinks to about 0.25 LSB, which is the thinnest monotonicity margin seen so far. The doubled wire load lowers fmax by 7% and leaves the carries at 0.013% to 0.018%, so the fine weights hold with the wire on the driven code nets.

At ff (0.735 V, -40 °C, 0.85) the bench failed: it printed no figures, because 8 of the 9 top-band windows ran past their steps. The step frequencies it printed before the check show the range and the overlap, but they are not sign-off figures. Band 0 at fine 0 ran at 3.452 GHz, which is above the specification's 3.0 GHz limit for the lowest frequency, so the range misses at ff. Band 15 at fine 0 ran at 7.83 GHz and band 14 at fine 1023 at 10.12 GHz. The ring is about 55% faster at ff than at tt in band 0, while the bank spread over corners had been expected to be about 30%. Either the bands must move down (more coarse capacitance) or the ring must slow less at ff, and the bench must then be run again at ff.

The schedule failure came from the bench. It scaled every window by the speed of band 0, and at ff the top band gains less speed than band 0. The bench now never shrinks the schedule below its tt length. All ff frequencies printed were above their tt values, so the tt windows fit at ff, but this version of the bench has not been run at ff.

## Not run

The crossings and the opposite temperatures have not been run, so those rows of the specification stay open for this block. The power was measured at the block's supply pin in the osc bench, not in the loop.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| A pmos_rvt header at 0.35 V of gate drive left the ring at 0.46 V and 4.6 GHz in the top band | rvt threshold too close to the gate drive, so the ring was heavily starved | pmos_slvt header, which leaves about 50 mV across it |
| With a kit-sized inverter driving each code net, the frequency fell by 13% at the 511 to 512 carry in band 15 (design run at tt) | the code inverter's 2.8 kΩ against the 512-fin varactor lets the code net follow the ring swing, which shrinks the large bits' capacitance | second inverter per bit, sized with its varactor |
| With that driver at 3 fins for bits 0 to 3, every major carry was only 0.05 LSB | the small bits had stronger drivers per fin than the upper bits, so they lost less of their weight | drivers of 1, 1, 1 and 2 fins for bits 0 to 3, which brought the carries to 0.4 to 0.5 LSB |
| The frequency at a fixed code in band 15 crept down by 0.04% over 40 ns | the node between an open coarse switch and its capacitor floated and settled slowly through the switch's leakage | bleed resistors to ground on these nodes, after which repeated windows agree within 0.0005% |
| The first bench printed no figures | vectors computed before a second transient are not visible in the new plot | the threshold and stretch are kept as control variables, and the schedule vectors are made before the first run |
| At ff the bench printed no figures, with 8 top-band windows past their steps | the schedule was scaled by the speed of band 0, which rises more at ff than the top band | the schedule is never shrunk below its tt length (not yet rerun at ff) |
| At ff the lowest frequency is 3.45 GHz, above the 3.0 GHz limit | the ring speeds up by about 55% at ff in band 0 | open |
