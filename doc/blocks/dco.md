# DCO

The DCO is a three-stage ring with a coarse and a fine capacitor bank. The first two stages are inverters and the third is a NOR that takes the enable. Every stage device is a stack of two 20 nm lvt gates in series, with the inner node wired like every other net, because the kit draws no other gate length (design review, DR-31). The inverters' devices have nfin 86, and the NOR's two series PMOS devices nfin 172. The output port out is the second stage's output, so it swings from 0 to the ring supply vring, not to vdd.

The ring runs from vring, which two PMOS devices connect to vdd. The header (pmos_slvt, nfin 68) has its gate on vctl. Beside it, a fixed path (pmos_rvt, nfin 25) has its gate at vss and is always on. At the rest point (vctl = vdd - 0.35 V) the two together drop 115 mV at tt and 25 °C, and 92 to 140 mV over the corners (the high level of out in band 0 in the speed runs of the corner runs and the tt run at 25 °C), so the ring is lightly starved and most of the range comes from the banks. The header sits near its threshold, so it gains strength with temperature, while the fixed path is in strong inversion and loses strength. The fixed path therefore narrows the spread of Kv/f over temperature (see Design failures).

The coarse bank has five binary bits. Bit k puts a capacitor of 4.25 fF x 2^k on each of the three ring nodes, each through an NMOS switch of 20 x 2^k fins to ground. A resistor of 96 kOhm / 2^k holds the node between capacitor and switch near ground while the switch is open (0.41 ns with its capacitor). A fixed capacitor of 2.25 fF on each ring node sets the top of the range. A set band bit opens its switches, so band codes count up in frequency.

The fine bank sits on the first ring node (a). Its six binary bits (fine5 to fine0) are nmos_slvt varactors of 4 x 2^k fins, and its 15 units (unit14 to unit0) are varactors of 256 fins, 64 LSB each. A varactor has its gate on the ring node and its source and drain on a code net of its own. A set bit drives its code net to vdd, the varactor stays depleted, and the frequency rises. Fine code c sets bits 0 to 5 from its low six bits and units 0 to (c >> 6) - 1 (`fine_levels` in `scripts/spice.py`), so a major carry such as 511 to 512 switches one unit on and the six binary bits off.

Every code net has its own driver inverter of a quarter of its varactor's fins (1 to 32 fins for the bits, 64 for a unit). The code nets sag with the ring swing through their varactors, and equal ratios make every bit lose the same share of its weight, so the weights stay binary at every corner and both wire loads. Each port drives an input inverter of 7 PMOS and 6 NMOS fins, and every input inverter drives 64 fins of gate on each side: a unit's driver, or a bit's driver and a pad of gate capacitors (PMOS and NMOS devices with source, drain and bulk on their rail) of 64 - 2^k fins. The delay from a port to its code net is therefore the same for every bit and every unit (see Equal-delay code drivers).

The block contains 161 transistors (14 stacked stage devices, the stop device, header and fixed path, 2 in the enable buffer, 25 in the coarse bank and 117 in the fine bank, of which 12 are pads), 18 capacitors, 15 resistors and the wire capacitors. The ring draws 0.467 mW at 5 GHz at tt, as the jitter budget asks (see Power and jitter).

## Ports

| Port | Direction | Function |
|---|---|---|
| vctl | in, analog | Header gate. A lower vctl gives a higher frequency (rest point vdd - 0.35 V) |
| band4 to band0 | in | Coarse code, MSB first. A higher code gives a higher frequency |
| unit14 to unit0 | in | Fine code above bit 5, one port for each unit of 64 LSB. Units switch on from unit0 up |
| fine5 to fine0 | in | Fine code bits 5 to 0 |
| en | in | High runs the ring. Low stops it with out low |
| out | out | Ring node for the clock buffer, swing from 0 to vring |
| vdd, vss | supply | |

Every band, unit and fine port presents one inverter's gate (3 fins for the band ports, 7 and 6 fins for the fine ports). The sign follows the loop sign table of the architecture. The pump sinks current from vctl when div lags, vctl falls and the ring speeds up.

While en is low, the NOR's series PMOS is open and a small NMOS holds the third node low, so the first node is high and out is low. This is a valid state of a running ring, so the ring starts within the first cycle when en rises. Every run of the osc bench starts from this state.

## Figures

All figures come from schematics (ideal R and C, 0.15 fF of wire on every net) and from the osc bench (`scripts/osc.py`, bench `osc`) on the circuit and bench of commit fd94bb6 (later commits changed only the circuit's comments). The corner runs are `signoff sim signoff/pll.toml osc --corner tt,ss,ff -j 4`, which runs each corner at -40 and 125 °C and at wire 1 and 2. The tt runs at 25 °C are `scripts/osc.py --corner tt` with and without `--wire 2`. The shorter bench of commit bd8ee6c reads the rows' figures within the changes listed under Cost and figures of the present bench.

| Figure | Limit of the specification | Design target | Worst measured | Where |
|---|---|---|---|---|
| fmin_ghz (band 0, fine 0) | at most 3.0 | at most 2.85 | 2.708 | ff, -40 °C, wire 1 |
| fmax_ghz (band 31, fine 1023) | at least 5.0 | at least 5.25 | 5.509 | ss, 125 °C, wire 2 |
| overlap_min_pct | at least 5 | at least 5.5 at ss | 5.95 (bands 30 and 31) | ss, 125 °C, wire 1 |
| fine_step_max_pct | at most 0.05 | at most 0.045 at ff | 0.0316 (band 31, 1022 to 1023) | ff, -40 °C, wire 2 |
| fine_step_min_pct (smallest carry) | above 0 | above 0 | 0.0079 (band 0) | ss, 125 °C, wire 1 |
| Kv/f (1/V) | | at least 0.4 at every corner and band | 0.55 (band 31) to 1.46 (band 16) | ff, 125 °C and ss, -40 °C |

Every band's bottom lies above the one below it in every run (bands_rising = 1).

### Corners

Every row below is one run. Kv/f is the frequency change for vctl at -10 mV and +10 mV from the rest point, divided by 20 mV and the mean frequency, at fine 512. The 5 GHz code is the band whose range holds 5 GHz nearest its middle, with the fine code placed on the fine curve measured at the carries. The bench measures the frequency, Kv/f and the power of the DCO's supply pin at that code. The CPU time is that of the whole run.

| Corner, temperature, wire | fmin (GHz) | fmax (GHz) | Least overlap (%) | Largest fine step (%) | Smallest carry (%) | Kv/f in bands 0, 16, 31 | 5 GHz code (band, fine) | f there (GHz) | Kv/f there | Power there (uW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 25 °C, 1 | 1.818 | 7.303 | 9.95 | 0.0243 | 0.0109 | 1.03, 1.04, 0.93 | 27, 650 | 5.000 | 1.00 | 467 | 149 |
| tt, -40 °C, 1 | 1.901 | 7.636 | 10.40 | 0.0273 | 0.0107 | 1.41, 1.41, 1.29 | 26, 725 | 4.998 | 1.39 | 490 | 165 |
| tt, -40 °C, 2 | 1.900 | 7.499 | 10.45 | 0.0261 | 0.0107 | 1.41, 1.41, 1.30 | 27, 476 | 4.997 | 1.36 | 490 | 178 |
| tt, 125 °C, 1 | 1.761 | 7.100 | 8.86 | 0.0235 | 0.0097 | 0.68, 0.69, 0.58 | 28, 396 | 5.002 | 0.63 | 461 | 153 |
| tt, 125 °C, 2 | 1.760 | 6.970 | 9.52 | 0.0231 | 0.0097 | 0.68, 0.69, 0.59 | 28, 456 | 5.003 | 0.63 | 462 | 164 |
| ss, -40 °C, 1 | 1.303 | 5.978 | 7.50 | 0.0230 | 0.0089 | 1.45, 1.46, 1.34 | 30, 651 | 4.992 | 1.38 | 331 | 159 |
| ss, -40 °C, 2 | 1.302 | 5.862 | 7.53 | 0.0231 | 0.0088 | 1.45, 1.46, 1.34 | 30, 726 | 4.993 | 1.39 | 332 | 152 |
| ss, 125 °C, 1 | 1.212 | 5.622 | 5.95 | 0.0211 | 0.0079 | 0.69, 0.71, 0.60 | 31, 327 | 4.992 | 0.59 | 306 | 152 |
| ss, 125 °C, 2 | 1.211 | 5.509 | 6.59 | 0.0211 | 0.0085 | 0.69, 0.71, 0.61 | 31, 473 | 4.994 | 0.61 | 306 | 148 |
| ff, -40 °C, 1 | 2.708 | 9.476 | 14.44 | 0.0307 | 0.0132 | 1.36, 1.36, 1.23 | 20, 628 | 5.002 | 1.35 | 717 | 181 |
| ff, -40 °C, 2 | 2.706 | 9.323 | 14.50 | 0.0316 | 0.0134 | 1.36, 1.35, 1.23 | 20, 647 | 5.000 | 1.35 | 717 | 160 |
| ff, 125 °C, 1 | 2.508 | 8.735 | 12.00 | 0.0260 | 0.0125 | 0.66, 0.66, 0.55 | 22, 655 | 5.021 | 0.65 | 676 | 172 |
| ff, 125 °C, 2 | 2.506 | 8.591 | 12.63 | 0.0267 | 0.0126 | 0.66, 0.66, 0.55 | 22, 685 | 5.019 | 0.65 | 676 | 145 |

The ring runs faster cold than hot at every corner: 1.49 times its speed at tt and 25 °C in band 0 at ff and -40 °C, and 0.75 times in the top band at ss and 125 °C with wire 2 (1.60 and 0.73 for the ring of commit 2e61a70). Doubling the wire load lowers fmax by 1.6 to 2.0% and changes the largest fine step by -0.0012 to +0.0013 points, because every bank sits on driven nets or ring nodes that are large against 0.15 fF. At ss and 125 °C the 5 GHz code lies in the top band, 9.4% below its top with wire 2.

Kv/f depends mostly on temperature. It is 0.55 to 0.71 per V at 125 °C and 1.23 to 1.46 per V at -40 °C at every process corner, and 8 to 17% lower in the top band than in bands 0 and 16. The pump reaches G = 0.27 at its largest code (63 uA) if Kv/f is at least 0.27 / (63 uA x 10 kOhm x rfactor), that is 0.37 at ss, 0.43 at tt and 0.50 at ff. At ff and 125 °C the top band's 0.55 leaves 9%, and the 5 GHz code (band 22) has 0.65. At -40 °C the pump needs 17 to 24 uA at the 5 GHz code for G = 0.27, against 21 to 26 uA for the ring of commit 2e61a70.

### Bands at tt

The tt run at 25 °C with wire 1, vctl at the rest point.

| Band | Fine 0 (GHz) | Fine 1023 (GHz) | Overlap with the next band (%) |
|---|---|---|---|
| 0 | 1.818 | 2.040 | 9.95 |
| 1 | 1.855 | 2.085 | 10.01 |
| 2 | 1.896 | 2.135 | 10.21 |
| 3 | 1.937 | 2.185 | 10.20 |
| 4 | 1.983 | 2.241 | 10.49 |
| 5 | 2.029 | 2.297 | 10.55 |
| 6 | 2.078 | 2.358 | 10.78 |
| 7 | 2.128 | 2.420 | 10.69 |
| 8 | 2.186 | 2.491 | 11.11 |
| 9 | 2.242 | 2.561 | 11.15 |
| 10 | 2.304 | 2.637 | 11.38 |
| 11 | 2.368 | 2.717 | 11.38 |
| 12 | 2.439 | 2.806 | 11.73 |
| 13 | 2.511 | 2.895 | 11.78 |
| 14 | 2.590 | 2.993 | 12.10 |
| 15 | 2.670 | 3.095 | 11.59 |
| 16 | 2.773 | 3.220 | 12.39 |
| 17 | 2.865 | 3.338 | 12.39 |
| 18 | 2.970 | 3.471 | 12.71 |
| 19 | 3.079 | 3.609 | 12.51 |
| 20 | 3.208 | 3.769 | 12.96 |
| 21 | 3.337 | 3.934 | 12.92 |
| 22 | 3.484 | 4.121 | 13.20 |
| 23 | 3.640 | 4.322 | 12.78 |
| 24 | 3.832 | 4.567 | 13.36 |
| 25 | 4.029 | 4.813 | 13.10 |
| 26 | 4.255 | 5.101 | 13.32 |
| 27 | 4.502 | 5.414 | 12.51 |
| 28 | 4.812 | 5.800 | 12.77 |
| 29 | 5.143 | 6.215 | 11.81 |
| 30 | 5.558 | 6.723 | 11.28 |
| 31 | 6.041 | 7.303 |  |

The fine steps measured at the carries in the same run are listed below. A step grows along the code, because the varactors of the upper bits see a larger share of the swing once the lower bits are depleted.

| Band | Step | Change (%) |
|---|---|---|
| 0 | 255 to 256 | 0.0109 |
| 0 | 511 to 512 | 0.0111 |
| 0 | 767 to 768 | 0.0123 |
| 31 | 255 to 256 | 0.0155 |
| 31 | 511 to 512 | 0.0181 |
| 31 | 767 to 768 | 0.0211 |
| 31 | 1022 to 1023 | 0.0243 |

### Wire load at tt

At tt and 25 °C, doubling the wire load takes fmax from 7.303 to 7.170 GHz (-1.8%), and Kv/f at the 5 GHz code from 1.003 to 1.008 per V. The 5 GHz code moves from fine 650 to fine 703 in band 27, and the ring's power there stays at 467 uW (the tt runs at 25 °C, above).

### Crossings

These runs cross slow transistors with the cold end, fast transistors with the hot end at the low supply, and each process corner with passives at the opposite end. They come from `.venv/bin/python scripts/crossings.py --block dco --jobs 4`, which runs `signoff sim benches/crossings.toml osc` at each crossing, pinned to its temperature and wire load, on the circuit of commit fd94bb6.

| Crossing, wire | fmin (GHz) | fmax (GHz) | Least overlap (%) | Largest fine step (%) | Smallest carry (%) | Kv/f in bands 0, 16, 31 | 5 GHz code (band, fine) | f there (GHz) | Kv/f there | Power there (uW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V, -40 °C, passives 1.15, 1 | 1.303 | 5.978 | 7.50 | 0.0230 | 0.0089 | 1.45, 1.46, 1.34 | 30, 651 | 4.992 | 1.38 | 331 | 162 |
| same, 2 | 1.302 | 5.862 | 7.53 | 0.0231 | 0.0088 | 1.45, 1.46, 1.34 | 30, 726 | 4.993 | 1.39 | 332 | 160 |
| ff, 0.665 V, 125 °C, passives 0.85, 1 | 2.230 | 7.789 | 12.35 | 0.0260 | 0.0119 | 0.64, 0.64, 0.54 | 25, 577 | 5.011 | 0.61 | 499 | 142 |
| same, 2 | 2.228 | 7.659 | 12.71 | 0.0258 | 0.0118 | 0.64, 0.64, 0.54 | 25, 614 | 5.010 | 0.62 | 499 | 152 |
| ss, 0.665 V, 125 °C, passives 0.85, 1 | 1.494 | 5.804 | 7.98 | 0.0212 | 0.0098 | 0.69, 0.72, 0.60 | 30, 665 | 4.999 | 0.64 | 306 | 175 |
| same, 2 | 1.493 | 5.684 | 8.67 | 0.0214 | 0.0093 | 0.69, 0.72, 0.61 | 30, 759 | 5.001 | 0.65 | 305 | 162 |
| ff, 0.735 V, -40 °C, passives 1.15, 1 | 2.226 | 9.239 | 12.06 | 0.0313 | 0.0122 | 1.38, 1.36, 1.23 | 23, 668 | 5.002 | 1.35 | 717 | 193 |
| same, 2 | 2.224 | 9.091 | 12.11 | 0.0309 | 0.0119 | 1.38, 1.36, 1.24 | 23, 702 | 5.003 | 1.36 | 717 | 188 |

Every crossing meets every row of the specification and every design target. The slow crossing at -40 °C is the sign-off ss corner's cold run, since that corner already carries passives at 1.15, and it repeats those figures. Kv/f at the 5 GHz code is lowest with fast transistors at 125 °C and 0.665 V (0.61 per V in band 25). With fast passives at ss the 5 GHz code lies in band 30 at 0.64 per V, where the pump needs 0.50 per V for G = 0.27 with the loop resistor at 8.5 kOhm.

## Equal-delay code drivers

A code change reaches the ring through one input inverter and one driver in every bit and every unit. The input inverters are identical and each sees the same 64 fins of gate, so they switch together. Each driver then charges its own varactor, and since every driver is a quarter of its varactor, every code net slews at about the same rate. What is left is the wire on each code net, which weighs most on the smallest varactors, so bits 0 and 1 arrive last.

At a major carry the six binary bits and one unit move in opposite directions, so a difference between a code net's rise and fall delays shows up as skew. The input inverter has 7 PMOS fins to 6 NMOS fins, which sets the rise and fall of the code nets equal at tt and 25 °C within 1.5 ps. In trial netlists with 6 to 6 fins the bits led a unit by up to 2.7 ps at the 512 to 511 carry at tt, and with the kit's INVx1 (3 to 3 fins) by up to 7.0 ps.

The skew was measured in a short deck outside the project: the DCO at band 28 and the rest point with the osc bench's load, every port driven from a 15.3 ps edge through 1 kOhm, the ring running, and a 0.5 ps time step. The code steps 448, 575, 448, 511, 512, 511 at 2 ns intervals. The table gives the arrival of each bit's code net at mid-swing against unit 7's, positive when the bit arrives later, and unit 7's own arrival after the middle of the source's edge. The phase moved is the integral of the code's departure from an instant change at unit 7's arrival, over the 4 ns reference cycle, in LSB. A positive value is a phase lead.

| Corner, temperature, wire | Carry | Bits 5, 4, 3, 2, 1, 0 against unit 7 (ps) | Unit 7 after the source edge (ps) | Phase moved (LSB) |
|---|---|---|---|---|
| tt, 25 °C, 1 | 511 to 512 | -0.87, -0.92, -0.76, -0.36, +0.43, +1.85 | 22.5 | -0.012 |
| tt, 25 °C, 1 | 512 to 511 | +0.20, +0.25, +0.44, +0.83, +1.58, +2.96 | 22.5 | -0.006 |
| tt, -40 °C, 1 | 511 to 512 | -2.68, -2.72, -2.57, -2.20, -1.48, -0.21 | 23.2 | -0.041 |
| tt, -40 °C, 1 | 512 to 511 | +1.61, +1.64, +1.80, +2.12, +2.76, +3.94 | 21.1 | -0.028 |
| tt, 125 °C, 1 | 511 to 512 | +0.67, +0.57, +0.73, +1.18, +2.07, +3.67 | 22.6 | +0.012 |
| tt, 125 °C, 1 | 512 to 511 | -0.75, -0.69, -0.48, -0.03, +0.83, +2.39 | 23.8 | +0.009 |
| ss, -40 °C, 1 | 511 to 512 | -1.61, -1.67, -1.49, -1.01, -0.08, +1.59 | 26.2 | -0.023 |
| ss, -40 °C, 1 | 512 to 511 | -0.90, -0.92, -0.72, -0.21, +0.77, +2.52 | 25.8 | +0.012 |
| ss, 125 °C, 1 | 511 to 512 | +1.88, +1.76, +1.97, +2.56, +3.73, +5.82 | 26.6 | +0.032 |
| ss, 125 °C, 1 | 512 to 511 | -1.09, -1.02, -0.72, -0.07, +1.16, +3.38 | 28.4 | +0.013 |
| ss, 125 °C, 2 | 511 to 512 | -0.57, -0.55, -0.05, +1.08, +3.13, +6.62 | 28.9 | -0.003 |
| ss, 125 °C, 2 | 512 to 511 | -0.89, -0.66, -0.11, +0.98, +3.01, +6.63 | 29.7 | +0.006 |
| ff, -40 °C, 1 | 511 to 512 | -1.45, -1.46, -1.33, -1.04, -0.48, +0.54 | 18.9 | -0.021 |
| ff, -40 °C, 1 | 512 to 511 | +1.41, +1.42, +1.55, +1.85, +2.43, +3.47 | 17.6 | -0.024 |
| ff, 125 °C, 1 | 511 to 512 | -1.75, -1.83, -1.72, -1.39, -0.71, +0.52 | 21.4 | -0.026 |
| ff, 125 °C, 1 | 512 to 511 | +1.33, +1.40, +1.55, +1.87, +2.46, +3.58 | 20.1 | -0.023 |

Bits 2 to 5, which carry 60 of the 63 LSB, lie within 2.8 ps of the unit in every run. Bit 0 lags by up to 6.6 ps with wire 2, which moves the phase by 0.002 LSB. The largest phase that this skew moves at a carry, weight times skew over 4 ns, is 0.041 LSB (tt, -40 °C). That is a figure computed from the arrival times, not a measurement of the ring's phase: bench `carry` measures 0.54 to 1.21 LSB over the corners on this circuit (carry bench note), against the project's 0.5 LSB, and the third attempt below traces the rest to something other than skew. The balance of rise and fall shifts with corner and temperature, so the sign of the skew at a carry differs from run to run. When every bit and unit moves the same way (448 to 575 and back), the bits lie within -0.9 to +7.7 ps of the unit and the phase moves by at most 0.010 LSB. The ports' own edges, through 1 kOhm into the input inverter, reach mid-swing 0.49 to 0.64 ps after the source's, the same in every bit to 0.01 ps.

The same deck on the circuit of commit 3ba8b63, where each bit had a kit INVx1 pre-driver and the drivers of 2^k fins, gave the skews below. The binary bits switched 9 to 42 ps ahead of the unit, and a carry moved the phase by up to 0.51 LSB. At ff and -40 °C that circuit's operating point did not converge in this deck.

| Corner, temperature, wire | Carry | Bits 5, 4, 3, 2, 1, 0 against unit 7 (ps) | Unit 7 after the source edge (ps) | Phase moved (LSB) |
|---|---|---|---|---|
| tt, 25 °C, 1 | 511 to 512 | -12.5, -20.1, -24.0, -26.0, -26.7, -26.6 | 36.9 | -0.27 |
| tt, 25 °C, 1 | 512 to 511 | -14.5, -21.4, -25.0, -26.8, -27.5, -27.2 | 38.7 | +0.30 |
| ss, 125 °C, 1 | 511 to 512 | -9.5, -20.5, -26.0, -28.7, -29.7, -29.4 | 42.1 | -0.26 |
| ss, 125 °C, 1 | 512 to 511 | -26.9, -35.0, -39.2, -41.1, -41.7, -41.0 | 54.0 | +0.51 |

No run here has mismatch, so the skew that threshold offsets add to these figures is not known.

## Power and jitter

The ring's power was set from the jitter budget, in the same step as its range. The first cut drew 0.118 mW at 5 GHz, and its thermal floor gives 1.57 ps (1 to 125 MHz) through the loop at tt, which ss and the 7 MHz end of the bandwidth window raise by 1.46 and 1.12 times. The floor falls as 1/sqrt(P). At 0.467 mW it comes to 0.79 ps at tt. At ss and 125 °C the ring draws 0.66 times its tt power (the factor 1.46 assumed 0.63), which raises the floor by 1.43 times, so it comes to 1.27 ps at ss and 7 MHz. The ring's share of the jitter row is 3.37 ps there, so a real ring may lie 2.7 times above its thermal floor. These are estimates scaled from the figures above, not simulations. The model's jitter row will give the ring's own figure from its impulse sensitivity and device noise. The kit's model cards have no noise parameters of their own, so BSIM-CMG's defaults will apply there.

The ring draws 0.31 to 0.72 mW at 5 GHz over the corners, against the 13 mW of the whole PLL's power row. The power is the mean current of the DCO's supply pin times vdd over the rest window of the target run, so it includes the code buffers and drivers.

The header's gate current was measured on the ring of commit 2e61a70 only (0.24 uA at ss and -40 °C, which the loop resistor turns into 2.4 mV). The header has grown from 64 to 68 fins since.

## The oscillator bench

`scripts/osc.py` is a command bench. signoff runs it once for every corner, temperature and wire load of the rows (12 runs), and it builds its own decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Run by hand, it takes a corner from the locked limits and any of `--temp`, `--vdd`, `--wire` and `--param cfactor=1.15`. It prints the time points and CPU time of each transient as it goes, and the total as `points` and `cpu_s`.

The bench drives every code bit from a PWL source with 15 ps edges through 1 kOhm, and vctl from a PWL source through 10 kOhm. The DCO drives the output buffer's first inverter (nmos_lvt nfin 4, pmos_rvt nfin 2), whose output carries 1.2 fF for the two inverters that it drives (their mean gate charge over a swing, from an ac run at tt that gave 0.65 to 2.85 fF). It runs these transients:

| Run | Content |
|---|---|
| speed | Band 31 at fine 1023 and band 0 at fine 0 at a fixed step of 3 ps, one cycle each, for the period model |
| walk1 to walk7 | Bands 0 to 2, 3 to 10, 11 to 16, 17 to 20, 21 to 24, 25 to 28 and 29 to 31: both ends of every band, the carries of bands 0 and 31, the last step of band 31, and the gain steps of bands 0, 16 and 31 |
| target | The code nearest 5 GHz at rest, at -10 mV and at +10 mV |

Each walk starts the ring at its first code and crosses every band from the end where it entered the band, so that only one of band and fine moves at a band change. After crossing band 0 or band 31, the walk steps through the carries from fine 255 up: 255 to 256, 511 to 512, 767 to 768, and 1022 to 1023 in band 31. The first code of each pair follows a move of about 256 codes, and the second is one code away. The gain steps follow fine 512 in bands 0 and 31, and the crossing of band 16. Step lengths come from a period model fitted to the speed run, linear in the switched capacitance, with a margin of 12%. The bench fails if a window holds fewer whole cycles than its count, if out does not swing, or if ngspice reports any error.

| Step | Settle, in cycles and periods of the top band | Window |
|---|---|---|
| Start of a walk | 4 cycles | none |
| Band edge | 1.5 cycles, at least 5 periods, then half a period more | one period |
| Carry after a move | 16 periods (1.5 cycles in band 0) | 8 whole cycles in band 31, 4 in band 0 |
| Carry after its one-code step | 1.5 cycles, at least 3 periods | the same |
| Gain | 1.5 cycles, at least 8 periods | 3 whole cycles |
| Target | 8 cycles from the start, then 1 cycle (rest) and 3 cycles (each vctl step) | 8 whole cycles at rest, 4 at each vctl step |

A band edge reads one period of out at mid-swing, from the first crossing in either direction after its window opens to the next in the same direction. Every other window fits a straight line through its rising crossings. Each crossing is placed on the cubic through the two samples on either side of it. The power at the 5 GHz code is the mean current of the DCO's supply pin times vdd over the whole cycles of the rest window.

### Time step and windows

Each walk runs at a time step of 1/50.5 of the period of its fastest code, so the slow bands do not pay for the fast ones, and every frequency gets at least 50 steps a cycle. The extra half step matters for band 31. At exactly 50 steps, fine 1023 of band 31 ran at a whole number of steps a period, so its crossings drifted slowly across the time grid, and the grid's error did not average out within a window. The top band's last fine step then read up to 0.001% off in a 24-cycle window (ss, -40 °C, wire 2, against a reference run, below). With half a step more, the crossings fall alternately at two phases of the grid. The slowest walk, bands 0 to 2 at ss and 125 °C, runs at 14.2 ps, above the 8 to 12 ps at which the bench once stopped with "Timestep too small" (Design failures). Every run listed under Cost and figures of the present bench ran through.

The waits were read from cycle-by-cycle periods in the corner runs of commit c504025 (tt at both temperatures with wire 1, ss at both with wire 2, ff at -40 °C with wire 1). In band 0 every coarse switch is closed, so no bleed node is left floating, and every change of code there settled within its first cycle. A one-code step at a carry settled within two cycles in every band. A move of about 256 codes in band 31 leaves a tail that decays over about 1.5 cycles at tt and -40 °C, so the first code of each pair waits 16 periods, as before. Against the reference run at tt and -40 °C below, waits of 12 and 10 periods moved the top band's fine steps by up to 0.001% and 0.0016%.

Band 31's fine steps were checked against reference runs of a development deck outside the project, built with the bench's own deck writer. The deck holds band 31 and walks fine 1023, 1022, 768, 767, 512, 511, 256 and 255, each code waiting 20 periods of the top band and then measured over 16 whole cycles at 150 steps a period. The bench's windows were sized from these runs and from the same deck at 50.5 steps a period with 40-cycle windows, cut to shorter windows after the bench's own waits. A fitted window of 8 cycles came within 0.00085% of the reference at tt and ff, -40 °C.

| Corner, temperature, wire | Step | Reference (%) | Bench of commit c504025 (%) | Bench of commit bd8ee6c (%) |
|---|---|---|---|---|
| tt, -40 °C, 1 | 255 to 256 | 0.01722 | 0.01760 | 0.01718 |
| | 511 to 512 | 0.01963 | 0.01890 | 0.01955 |
| | 767 to 768 | 0.02265 | 0.02276 | 0.02249 |
| | 1022 to 1023 | 0.02707 | 0.02726 | 0.02693 |
| ss, -40 °C, 2 | 255 to 256 | 0.01612 | 0.01629 | 0.01662 |
| | 511 to 512 | 0.01812 | 0.01794 | 0.01790 |
| | 767 to 768 | 0.02073 | 0.02074 | 0.02084 |
| | 1022 to 1023 | 0.02413 | 0.02309 | 0.02415 |
| ff, -40 °C, 1 | 255 to 256 | 0.01803 | 0.01846 | 0.01816 |
| | 511 to 512 | 0.02109 | 0.02054 | 0.02145 |
| | 767 to 768 | 0.02535 | 0.02528 | 0.02505 |
| | 1022 to 1023 | 0.03124 | 0.03075 | 0.03100 |

The bench of commit c504025 came within 0.00104% of the reference, and the present bench within 0.0005%. The reference runs took 57,100 to 58,400 time points, and the two that counted their CPU took 115 and 120 s.

A band edge used to read two whole cycles from the first rising crossing after its wait. One period read from the first crossing in either direction needs a window of 1.6 periods instead of 3, because out is high for 51 to 58% of a cycle. Its window opens half a period later than the old one, so that the period read lies about where the old two cycles were centred, and the settling tail gives nearly the same reading. Read both ways on the waveforms of the corner runs of commit c504025, the least overlap moved by at most 0.026 points, and fmin and fmax by at most 0.003%.

The time step was first chosen on the ring of commit 2e61a70 against runs at 180 steps a period. The frequencies at 50 steps were 0.015 to 0.11% low, the same for neighbouring codes, so the overlaps and fine steps, which are ratios, hardly move. Because each walk now runs at 50.5 steps a period of its own fastest code, a band runs at fewer steps a period than in the three walks before, and fmin reads 0.02 to 0.03% lower.

### Settling of the band edges

A band edge in the top bands has not fully settled when its window opens. The coarse switches that a set band bit opens leave their nodes on 96 kOhm / 2^k bleed resistors, and these nodes follow a change of the ring's swing with about 0.55 ns at ss and 125 °C. A move of the fine code from 1023 to 0 leaves the largest tail, so the far end of an odd band reads low, and the overlap below that band reads high. The size of the tail depends on how long the ring stayed at the codes before and on its phase at the move.

This was measured with a development deck outside the project (the bench's deck writer and window measurement of commit bd8ee6c, by hand, at ss and 125 °C), which walks band 30 at fine 0 and 1023 and band 31 at fine 1023 and 0 with the bench's own waits, and holds each far end for 40 cycles. The settled frequency is a line fitted over the cycles that follow the first 20 of each window.

| Wire | Band 31 at fine 0, read as the bench reads it, against settled | Band 30 at fine 1023, the same | Least overlap, settled | Bench of commit c504025 | Bench of commit bd8ee6c |
|---|---|---|---|---|---|
| 1 | -0.06 to -0.27% | +0.02 to +0.03% | 5.75% | 5.95% (commit fd94bb6) | 5.84% |
| 2 | -0.10 to -0.14% | +0.02 to +0.03% | 6.40% | 6.59% | 6.48% |

The row is met in every case, but its margin at ss and 125 °C is about 0.75 points, not the 0.95 that the corner runs of commit fd94bb6 give. The present bench keeps the old waits, so the two benches share this error, and the change of the least overlap there between them (below) is the tail's dependence on the walk. A settled reading needs about 15 periods of the top band after a move to fine 0, or a walk that reaches every band edge by a band change alone. Neither was adopted here, because either costs CPU and moves the row's margin by about a fifth.

### Cost and figures of the present bench

Every run below is `signoff sim signoff/pll.toml osc --corner CORNER --at wire=W -j 1` (with `--at temp=-40` for ff), from the project's root, with other simulations sharing the machine. The tt runs of commit c504025 ran beside six other runs. The time points are exact, while the CPU time a point moved by up to about 30% with the load here.

| Corner, temperature, wire | Time points, commit c504025 | CPU (s), commit c504025 | Time points, commit bd8ee6c | CPU (s), commit bd8ee6c |
|---|---|---|---|---|
| tt, -40 °C, 1 | 61,137 | 154.4 | 37,069 | 87.6 |
| tt, 125 °C, 1 | 61,065 | 142.2 | 37,015 | 86.1 |
| ss, -40 °C, 2 | 61,199 | 151.1 | 36,917 | 104.7 |
| ss, 125 °C, 2 | 61,152 | 136.0 | 36,878 | 93.0 |
| ff, -40 °C, 1 | 61,344 | 169.6 | 37,349 | 97.9 |

A run now takes 40% fewer time points. Because the load moves the CPU time, the two benches were also run by hand one after the other, `.venv/bin/python scripts/osc.py --corner tt --temp -40 --netlist CELLS --out DIR` with the cells netlist that signoff wrote for tt and with the scripts of each commit: the bench of commit c504025 took 139.9 s, that of commit 76ebb2d 90.5 s, and the first again 141.3 s, so a run costs about 35% less CPU. The seven walks and the target run start ngspice nine times, against five before, and each start costs 0.14 to 1.05 s. Of a run at tt and -40 °C, the speed run takes 1,724 points, the seven walks 4,691, 4,010, 4,143, 2,396, 2,663, 3,066 and 12,515, and the target run 1,861. Band 31 alone takes about 10,000, mostly the waits and windows of its carries, and the band edges take about 17,000, more than half of that in their waits. The band edges' waits are what the old figures were read with (see Settling of the band edges), so they were kept. Loading the BSIM-CMG devices takes nine tenths of the CPU (ngspice's `rusage all` on a 3 ns run of the speed deck of commit c504025 gave 2.41 s of 2.60 s), so the CPU follows the time points. The corner runs of commit fd94bb6 took 61,000 to 61,400 points and 145 to 181 s (Corners table).

The figures of the rows moved as below. The margin is the distance to the limit, and its change is given as a share of the old margin.

| Corner, temperature, wire | Figure | Limit | Commit c504025 | Commit bd8ee6c | Change of the margin |
|---|---|---|---|---|---|
| tt, -40 °C, 1 | fmin_ghz | at most 3.0 | 1.90115 | 1.90069 | +0.04% |
| | fmax_ghz | at least 5.0 | 7.63580 | 7.63568 | -0.005% |
| | overlap_min_pct | at least 5 | 10.3983 | 10.3904 | -0.15% |
| | fine_step_max_pct | at most 0.05 | 0.027258 | 0.026929 | +1.4% |
| tt, 125 °C, 1 | fmin_ghz | | 1.76127 | 1.76075 | +0.04% |
| | fmax_ghz | | 7.10003 | 7.10006 | +0.001% |
| | overlap_min_pct | | 8.8628 | 8.8542 | -0.22% |
| | fine_step_max_pct | | 0.023480 | 0.023306 | +0.65% |
| ss, -40 °C, 2 | fmin_ghz | | 1.30234 | 1.30200 | +0.02% |
| | fmax_ghz | | 5.86173 | 5.86208 | +0.04% |
| | overlap_min_pct | | 7.5335 | 7.5372 | +0.14% |
| | fine_step_max_pct | | 0.023092 | 0.024146 | -3.9% |
| ss, 125 °C, 2 | fmin_ghz | | 1.21134 | 1.21097 | +0.02% |
| | fmax_ghz | | 5.50933 | 5.50883 | -0.10% |
| | overlap_min_pct | | 6.5931 | 6.4819 | -7.0% |
| | fine_step_max_pct | | 0.021133 | 0.021015 | +0.41% |
| ff, -40 °C, 1 | fmin_ghz | | 2.70776 | 2.70713 | +0.22% |
| | fmax_ghz | | 9.47582 | 9.47647 | +0.01% |
| | overlap_min_pct | | 14.4352 | 14.4259 | -0.10% |
| | fine_step_max_pct | | 0.030745 | 0.031005 | -1.35% |

No verdict changed. Every margin moved by less than 4% of its size, except the least overlap at ss and 125 °C, which moved by 7% with wire 2 and 11% with wire 1 (5.95 to 5.84%, `signoff sim signoff/pll.toml osc --corner ss --at wire=1 --at temp=125 -j 1` at commit bd8ee6c, 36,892 points and 81.6 s of CPU). There both benches read a band edge that has not settled, and the present one lies nearer the settled figure. The largest fine step at ss and -40 °C with wire 2 moved by 0.00105%, the error of the old bench against the reference above.

The printed figures that are not rows moved too. The smallest carry moved by -0.00025 to +0.00034%. Kv/f in bands 0 and 16 moved by 0.21% at most, and in band 31 by +0.02 to +0.44%, because its gain steps now follow the carry at fine 512 instead of a move from 1023. At tt and -40 °C the 5 GHz code moved from band 26, fine 725 to band 27, fine 424, because 5 GHz lies almost equally deep in both bands, and Kv/f there from 1.387 to 1.350 per V. At every other corner it stayed in its band within 4 codes, with its frequency within 0.07% and Kv/f within 0.3%. The power at the 5 GHz code moved by -1.3 to +0.14%. The old figure came from a window that ended at any point of a cycle, and read a current pulse more or less: on the waveform of the old run at ss and -40 °C, the whole cycles of the same window give 327.7 uW, against the 332.1 uW printed and the 327.7 uW of the present bench.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| A pmos_rvt header at 0.35 V of gate drive left the ring at 0.46 V and 4.6 GHz in the top band | rvt threshold too close to the gate drive, so the ring was heavily starved | pmos_slvt header |
| With a kit-sized inverter driving each code net, the frequency fell by 13% at the 511 to 512 carry in band 15 of the first cut (tt) | the code inverter's 2.8 kOhm against the 512-fin varactor lets the code net follow the ring swing, which shrinks the large bits' weight | a driver inverter per bit, sized with its varactor |
| In the first cut the frequency at a fixed code crept down by 0.04% over 40 ns | the node between an open coarse switch and its capacitor floated and settled slowly through the switch's leakage | bleed resistors on these nodes |
| The first cut's lowest frequency was 3.45 GHz at ff and -40 °C, above the 3.0 GHz limit | the ring ran 1.55 times its tt speed at ff in band 0, against the 1.3 that the range had assumed | 32 bands sized from corner runs at both temperature ends, which gave 2.63 GHz there |
| The first cut's overlap at ss fell to 6.8% between bands 14 and 15, with a fine step near the limit at ff | 16 bands over a span of 3.7:1 leave each band too wide for the fine bank | fifth coarse bit |
| With the header alone, Kv/f ran from 0.35 per V (ss, 125 °C, band 31) to 1.67 per V (ff, -40 °C) in development runs of trial netlists, below the 0.43 that lets the pump reach G = 0.27 | the header at 0.35 V of gate drive is near threshold, so its strength rises steeply with temperature and the ring is least starved when hot | fixed pmos_rvt path beside a smaller header, which gave 0.52 to 1.24 per V. Shrinking the header alone raised the lowest value to 0.81 per V but took the highest to 3.55 per V |
| A first 32-band cut with 8.5 fF of fixed load on each ring node reached only 4.92 GHz at ss, 125 °C, wire 2 (trial netlist) | the top band at ss ran 0.70 times its tt speed, where the fixed load had been sized for 0.72 | 3.75 fF, with the ring and banks scaled to five times the first cut |
| The 511 to 512 carry of band 31 fell by 0.007% at ss, 125 °C, wire 2 (trial netlist at a 1 ps step) | drivers of 3 fins per 16 varactor fins from bit 4 up and more for bits 0 to 3 let the upper code nets sag more at ss, so bit 9 weighed less than bits 0 to 8 | every driver a quarter of its varactor, after which every carry rises at every corner |
| The operating point of the bench failed at ff and -40 °C (trial netlist) | Newton's method did not converge at the stopped ring's operating point | the bench's decks set rshunt = 1e10 (70 pA at most through any node) |
| Bench runs at time steps of 8 to 13 ps stopped with "Timestep too small" at node vctl, also with gear integration and other tolerances, and passed at 4 ps | the two inverters behind the output buffer's first stage had bare outputs, which switch in a few ps. Without them the same runs passed at 8 and 12 ps | a 1.2 fF capacitor for those inverters |
| The deck of the first cut took 15 minutes of CPU at ss for 16 bands, and printed no figures at ff | its schedule was stretched by the speed of band 0 at a fixed 1 ps step | the present bench: a speed run, its own step for each group of bands, and windows counted in cycles |
| Every stage device had l = 40n, which the kit cannot draw (design rule GATE.W.1, DR-31). The models simulated it, so every figure of the ring rested on devices that do not exist | a long gate was taken for flicker noise, and nothing checked the length | every stage device is a stack of two 20 nm gates with its inner node wired and loaded, and the gate length test fails on any other length in circuits/ |
| With rvt stacks at the old sizes the top band ran at 5.50 GHz at tt and 25 °C (7.51 before), and stacks of 180 fins with a larger header reached 7.51 GHz only at 0.74 mW (development speed runs of trial netlists) | two 20 nm rvt gates in series give less current per fin than the 40 nm model, and the inner node adds capacitance, so more of the ring's charge goes into its own devices | lvt stacks, which reached 7.57 GHz at 0.50 mW with 85 fins and the header and fixed path as they were |
| With lvt stacks and the old header and fixed path, Kv/f fell to 0.34 per V (ff, 125 °C, band 31, trial netlist) | an lvt stage runs further above its threshold, so its speed follows vring less closely, and Kv/f fell to about two thirds | fixed path from 35 to 25 fins and header from 64 to 68 fins, which starves the ring a little more (115 mV at tt and 25 °C, about 90 mV before) and gives 0.55 to 1.46 per V |
| The first lvt cut's least overlap was 5.04% at ss, 125 °C, wire 2 (trial netlist) | the fine bank's span in the top bands was smaller against the band step than with the 40 nm stages, and a smaller fixed load raised fmax without widening the fine span | coarse unit from 4.75 to 4.25 fF and fixed load 2.25 fF: 5.95% at ss with wire 1 and 6.59% with wire 2, with fmin 2.71 GHz at ff and -40 °C |
| The fine code glitched at its major carries. In band 28 at tt a toggle between 511 and 512 moved the phase by 17 to 55 LSB in each 4 ns cycle (design review, DR-32) | every bit had a kit INVx1 pre-driver and a driver of a quarter of its varactor, so the bits settled in order of size, bit 9's driver of 1024 fins last. With 15 units of 64 LSB (commit ea73995) the six binary bits still switched 9 to 42 ps ahead of a unit, up to 0.51 LSB of phase at a carry | unary upper bits, and equal input inverters that each drive 64 fins of driver and pad, so every code net arrives within 2.8 ps of a unit for bits 2 to 5, which the arrival times put at 0.041 LSB at a carry. The carry bench still measures 0.54 to 1.21 LSB, and row carry_glitch stays open (third attempt below) |
| A taper of four stages from each port (3, 8 and 22 fins before the driver) stopped every osc run with "Timestep too small" at node vctl (trial netlist) | its inner nets carried little load and switched within a few ps, and those of all 21 chains switched together at a change of every fine bit, at the walks' time steps of 5.4 to 11.9 ps | one input inverter and a pad of gate capacitors, whose nets switch no faster than the code nets |
| With the kit's INVx1 as the input inverter, the binary bits arrived up to 7.0 ps ahead of a unit at the 512 to 511 carry at tt (trial netlist) | the code nets fell more slowly than they rose, and at a carry the bits and the unit move in opposite directions | 7 PMOS to 6 NMOS fins in the input inverter |
| The top band's last fine step read 0.00104% low at ss, -40 °C, wire 2, against a reference run at 150 steps a period | the walk's step was exactly 1/50 of the period of band 31 at fine 1023, so that code's crossings drifted slowly across the time grid and the grid's error did not average out in a 24-cycle window | 50.5 steps a period of each walk's fastest code, and a line fitted through crossings placed on a cubic |
| The power at the 5 GHz code read 1.3% high at ss, -40 °C, wire 2 | the rest window ended at any point of a cycle, so it took in a current pulse more or less | power over the whole cycles of the window |
| The least overlap reads about 0.2 points high at ss and 125 °C (5.95% against 5.75% settled, wire 1) | the far end of an odd top band is read while the bleed nodes of the open coarse switches still follow the move from fine 1023 to 0 | open: a wait of about 15 periods of the top band after that move, or a walk that reaches every band edge by a band change (see Settling of the band edges) |

## Not run

No run has mismatch. The arrival skew was measured at both temperature ends of every corner and at tt and 25 °C with wire 1, and with wire 2 only at ss and 125 °C. The loop, pump and model benches were not run on this ring, so the pump codes, the model's fits and the loop's figures in their notes still come from the ring of commit 2e61a70. The ring's phase noise is estimated in the model's jitter row from its impulse sensitivity and device noise (model note), not from a transient with noise sources.

## Carry glitch, third attempt

This attempt tried to bring the carry bench's glitch under the 0.5 LSB of row carry_glitch by changing only the fine bank's input inverters. It did not succeed, and the circuit is unchanged. At tt the circuit of commit 1cd9834 gives 0.98 LSB with wire 1 (`signoff sim signoff/pll.toml carry --corner tt`). Its 30 unit steps glitch by -0.32 LSB on average going up and +0.17 LSB going down, so the ring gains phase at a carry in both directions, and each step scatters by about ±0.6 LSB about that mean with the ring's phase at the switching instant.

### Trials

Every trial is one run of `.venv/bin/python scripts/carry.py --corner tt --wire 1 --netlist CELLS --out DIR` on the bench of commit 1cd9834, where CELLS is the tt cells netlist that signoff writes for bench `carry`, with the change applied to every bit and every unit alike. The first row is the signoff run above. The edge columns come from a short deck outside the project: the DCO in band 28 at the rest point with the carry bench's load, the ports driven through the kit's INVx1 from 15.3 ps edges, fine 511 to 512 and back at a 1 ps step, read on the time grid. The edge is unit 7's code net from 10 to 90% of the supply at 511 to 512. The lead is how much earlier the falling code net crosses mid-swing than the rising one (bit 5 falls and unit 7 rises at 511 to 512, the reverse at 512 to 511).

| Input inverter (PMOS to NMOS fins) | Edge (ps) | Lead at 511 to 512, 512 to 511 (ps) | Unit 7 at mid-swing after the port's edge (ps) | glitch_lsb | Mean going up, down (LSB) | Unit steps over 0.5 LSB | glitch_plain_lsb | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 7 to 6 (present) | 8 | +2, +3 | 37 | 0.98 | -0.32, +0.17 | 6 of 30 | 0.29 | 214 |
| 7 to 6, 60 fF on its output | 24 | 0, +2 | 150 | 3.29 | -1.54, +1.27 | 28 of 30 | 0.06 | 234 |
| 7 to 6, 300 fF on its output | 77 | -16, +25 | 567 | 7.89 | -5.70, +6.05 | 30 of 30 | 0.27 | 228 |
| 14 to 12 | 5 | +2, +4 | 34 | 1.09 | -0.31, +0.14 | 10 of 30 | 0.26 | 225 |
| 4 to 3 | 13 | +5, +5 | 48 | 1.93 | -0.48, +0.27 | 12 of 30 | 0.10 | 224 |
| 6 to 6 | 9 | -1, 0 | 36 | 0.88 | -0.26, +0.17 | 6 of 30 | 0.29 | 252 |
| 6 to 7 | 8 | -2, -2 | 35 | 1.40 | -0.17, +0.15 | 8 of 30 | 0.21 | 262 |
| 9 to 5 | 9 | +8, +9 | 40 | 2.87 | -0.58, +0.16 | 19 of 30 | 0.17 | 229 |
| 12 to 4 | 11 | +16, +17 | 46 | 4.92 | -0.96, +0.18 | 24 of 30 | 0.11 | 240 |

### Slower edges

A capacitor on every input inverter's output slows the code nets, though far less than it delays them (77 ps edges after 567 ps with 300 fF), because the driver sharpens the edge again. The glitch grows with the edge, and every step up glitches negative and every step down positive, so the ring gains phase in both directions. This is the sign of a fine bank that briefly holds less capacitance than at either code. The likely cause is the varactor's C-V curve, which was not probed: a varactor loses its inversion layer once its code net has risen part of the way, and regains it only near the bottom of a fall, so while a unit rises and the binary bits fall the bank holds fewer inverted fins than at either end. That dip does not depend on the ring's phase, so spreading the edge over a ring period cannot average it away, and it lasts as long as the edge. The mean of about 6 LSB with 300 fF equals the whole 64 LSB swap missing for 0.37 ns, against 77 ps edges and 16 to 25 ps of skew. With the slow input edges the driver's switching threshold also enters the skew, which likely explains the lead of up to 25 ps there.

### Skew and edge rate

Moving the ratio of the input inverter away from 7 to 6 shifts the falling nets against the rising ones by about 2 ps for each fin of difference between PMOS and NMOS. Every shift of more than 2 ps widened the scatter of both signs (9 to 5 and 12 to 4 with falls leading, 6 to 7 with falls lagging). A sharper edge at the same lead (14 to 12, 5 ps) did not lower the worst step, and a softer one (4 to 3, 13 ps) raised it. The best trial, 6 to 6 at 0.88 LSB, lies within what the ring's phase alone moves a single run (on an earlier circuit one step moved by 2.8 LSB when the start moved by 50 ps, Carry glitch bench, section Phase at the step), so it was not adopted. Run again with the start 50 ps later (`--start 5.05`), 7 to 6 gave 0.74 LSB (means -0.13 and +0.22, 4 unit steps over 0.5 LSB, plain 0.08, 226 s) and 6 to 6 gave 1.12 LSB (means -0.19 and +0.17, 4 over 0.5 LSB, plain 0.08, 228 s), so the order of the two reverses with the phase. The present ratio is at the skew's optimum, and the residue near 1 LSB does not come from the skew.

### Charge balance

A unit has 256 varactor fins and the six binary bits 252, so a carry leaves 4 fins of code net moving with the unit. These are exactly bit 0's 4 fins, which carry the step's one LSB, so they cannot be balanced without changing the weights. They move the same charge into node a as the plain step (500 to 501 switches bit 0 alone), which glitches by 0.06 to 0.29 LSB in the trials above. No trial was run for this.

### Outcome

No change to the input inverters meets the row at tt. Near the balance of rise and fall, the residue is the opposite movement of about 64 LSB of varactor at one instant, which the bank's C-V curve and the ring's phase turn into up to about 1 LSB. Bringing it under 0.5 LSB will need a change outside the drivers, for example a bank in which a one-code step never moves opposite varactors of a unit's size. No trial ran at ss, at ff or with wire 2, and the osc bench was not run, because the circuit is unchanged.
