# PFD and bang-bang sampler

## PFD

The PFD (circuits/pfd.sp) contains two resettable TSPC flops with their data tied high. Each clock input passes one INVx1-sized inverter, so each flop is built as the dual of the usual TSPC stage and sets on the falling edge of refb or divb, which is the rising edge of ref or div. The arm node of a flop is pulled low while its clock is low and the reset is released. The set node is charged through the clock PMOS when the clock rises. An AOI21 of the two set nodes and enb drives two inverters, and their output (resetb) clears both flops. This reset loop sets the width of the pulse that both outputs give when the edges are equal, so the PFD has no dead zone. While en is low, resetb is held low and up and dn stay at 0. This is what the pump calibration needs while it forces the pump.

| Port | Direction | Function |
|---|---|---|
| ref | in | Reference clock, 250 MHz, full swing |
| div | in | Divided clock from the last divider stage |
| en | in | High enables the PFD. Low holds both flops in reset |
| up | out | High while ref leads (div lags), so the pump sinks Icp |
| upb | out | Complement of up |
| dn | out | High while div leads, so the pump sources Icp |
| dnb | out | Complement of dn |
| vdd, vss | supply | |

The block has 36 transistors. The outputs upb and dnb are taken from the set nodes through one inverter, and up and dn through a second one, so upb leads up by one inverter delay. Both sides are built the same way, so this does not move the balance of up against dn.

## Sampler

The sampler (circuits/bbpd.sp) is a TSPC flop that samples div on the rising edge of ref. Its ref and div inputs pass the same INVx1-sized inverters as the PFD, so both blocks load the two clocks alike. early is high when div was already high at the ref edge (div leads) and low when div lags.

| Port | Direction | Function |
|---|---|---|
| ref | in | Reference clock, sampling edge rising |
| div | in | Divided clock, the sampled data |
| early | out | High when div leads ref, low when div lags. Drives one inverter |
| vdd, vss | supply | |

The block has 19 transistors. Two choices in it move its switching point and should be kept when the sampler is edited. The PMOS pair of the evaluate stage and the NMOS of the hold stage are slvt devices, and an inverter with an open output loads divb so that divb carries about the same gate load as refb (12 against 11 fins). With kit-sized rvt devices alone the sampler read a div edge up to about 5 ps late as early.

The evaluate node is dynamic and has no regeneration. Near the switching point it is left partly charged, and the hold stage then resolves slowly over the high phase of ref. The decision is frozen when ref falls and holds until the next rising edge, where the logic retimes it. For this reason the benches read early 0.5 ns before the next ref edge.

## Results

Skew is the delay of the div edge behind the ref edge, measured between the 50% points at the block inputs. A positive skew means that ref leads. Every run used nominal devices (no mismatch) and a wire load of 0.15 fF per net. The drivers and loads in both benches are INVx1-sized inverters, and the sampler and the PFD share the same ref and div nets as in the PLL.

| Figure | Value | Deck | Corner |
|---|---|---|---|
| Reset pulse, equal edges | 31.5 ps | benches/pfd_skew.sp | tt |
| Reset pulse, equal edges | 43.5 ps | benches/pfd_skew.sp | ss |
| Reset pulse, equal edges (below the tt window of 25 to 40 ps, as expected at ff) | 23.7 ps | benches/pfd_skew.sp | ff |
| up - dn at -100, 0, +100 ps skew | -99.91, +0.16, +100.39 ps | benches/pfd_skew.sp | tt |
| up - dn at -100, 0, +100 ps skew | -99.96, +0.17, +100.51 ps | benches/pfd_skew.sp | ss |
| up - dn at -100, 0, +100 ps skew | -99.91, +0.15, +100.32 ps | benches/pfd_skew.sp | ff |
| Largest deviation of up - dn from the skew, -100 to +100 ps | 0.43 ps (tt), 0.59 ps (ss), 0.34 ps (ff) | benches/pfd_skew.sp | tt, ss, ff |
| up, dn while en is low | 0.30 mV (tt), 0.26 mV (ss), 0.36 mV (ff) | benches/pfd_skew.sp | tt, ss, ff |
| PFD balance (skew where up = dn) | -0.16 ps | benches/pfd_skew.sp | tt |
| Sampler switching point after a lag decision | +0.63 ps (between 0.50 and 0.75) | benches/bbpd_offset.sp, skew bisected | tt |
| Sampler switching point after a lead decision | +1.38 ps (between 1.25 and 1.50) | benches/bbpd_offset.sp, skew bisected | tt |
| Static phase error, sampler against PFD balance | +0.8 ps after lag, +1.5 ps after lead | both decks above | tt |
| Clock to output, early rising / falling | 23.1 / 21.9 ps | benches/bbpd_offset.sp | tt |
| Largest skew answered correctly (ref leading) | between 3920 and 3940 ps (98% of 2π) | benches/pfd_skew.sp with div held at a constant skew, run outside the repository | tt |

The slope of up - dn against skew is 1.00 over the whole sweep, and the pulse widths change by the 20 ps step in every cycle with no flat region near zero. Across the sweep the pulse of the lagging side stays at 29.8 to 30.2 ps (tt).

The sampler decision depends on the previous decision by about 0.75 ps. Its switching point lies 0.8 to 1.5 ps behind the PFD balance, so the proportional and the integral path agree within 1.5 ps at tt. In the loop this hysteresis acts as a narrow dead band of the integral path.

At a constant skew of 3920 ps the PFD gave an up pulse of 3950 ps in every cycle. At 3940 ps the ref edge fell into the reset that the div edge had started, so the PFD read div as leading by 60 ps. The negative side was not run and is expected to be the same because the two sides are built alike.

The metastable window was bounded by reading early 60 ps after the ref edge as well. At +0.75 ps after a lag decision and at +1.50 ps after a lead decision, early was high 60 ps after the edge and settled low later. At 0.50, 1.00, 1.25 and 2.00 ps the early and the late readings agree. The skew range in which early is not resolved 60 ps after the edge is therefore under 0.5 ps wide after a lag decision and under 0.75 ps after a lead decision.

## Not run

The following were not run:
- the sampler offset, clock-to-output delay and static phase error at ss and ff (the sampler's decision at ss was read once, see the last design failure),
- the static phase error under mismatch (DELVTRAND at 20 mV, 10 seeds), so its mean and sigma are not known,
- any bench at the doubled wire load (wire = 2).

The committed decks take about 95 s (pfd_skew) and 75 s (bbpd_offset) of CPU at tt with a 0.5 ps step.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| set_up rose to 0.10 V while disarmed and ref was low | The arm PMOS sat next to the set node, so the precharged stack node shared its charge with the floating set node when the flop rearmed | The clock PMOS was placed next to the set node (0.01 V left) |
| The sampler hold node rose to 0.44 V for about 10 ps after a ref edge when a lag followed a lag | The clock PMOS of the hold stage turns on before the evaluate node has risen, which is the known output race of a TSPC flop | The hold PMOS pair was reduced to 2 fins (0.31 V left). early moves by under 3 mV |
| The sampler read a div edge up to +5.5 ps (after lag) and +6.9 ps (after lead) late as early | The evaluate node charges slower than the data node rises, and refb carried almost twice the gate load of divb | Resizing the data and evaluate stages moved it by under 2 ps. A data path delayed by one inverter overshot to -9 ps. slvt devices in the evaluate and hold stages with a load-balance inverter on divb brought it to +0.6 to +1.4 ps |
| The decision at 1.5 ns after the edge differed from the one at 3.5 ns near the switching point | The evaluate node floats at a partial level and the hold stage resolves it slowly | The benches read early 0.5 ns before the next ref edge, which is where the retiming flop samples it |
| At ss (0.665 V, 125 C) every decision read 0.5 ns before the next edge was div-lags, whatever the skew, and the ss loop ran away | While ref is high the evaluate node is held low by its charge alone, and the two slvt PMOS of its pull-up leak into it at 125 C. 1.5 ns after a lead edge it stood at 0.265 V (0.023 V at tt), and the slvt pull-down of the hold stage had pulled hold to 0.065 V (bbpd_offset.sp with the ss header and measures of the internal nodes) | Open. The evaluate node needs a keeper, for example a weak NMOS to ground gated by hold, or rvt devices in its pull-up |
