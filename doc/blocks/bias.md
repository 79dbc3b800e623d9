# Bias generator

The bias block (`circuits/bias.sp`) feeds the charge pump with a mirror gate voltage (vbn) and the loop with the rest point of the control voltage (vcm). It contains 40 transistors, every one with a 20 nm gate.

```
.subckt bias en vbn vcm vdd vss
```

| Port | Direction | Function |
|---|---|---|
| en | in | High enables the block. Low turns the core off and pulls vbn to vss |
| vbn | out | Gate voltage for the pump unit device and its cascode (below) |
| vcm | out | Rest point of vctl, about vdd - 0.35 V, low impedance |
| vdd, vss | supply | |

## Design

The kit draws only 20 nm gates, so every device that needs a longer channel is a series stack of two 20 nm gates of the same flavour and fin count. The inner node of each stack carries its own wire load like any other net.

The core is a beta multiplier of slvt stacks with a ratio of 8 and a 20 kOhm degeneration resistor, which sets 5.3 uA at tt. The slvt flavour keeps the PMOS source-gate voltage and the NMOS gate-source voltage together under 0.5 V, so the core still has headroom at 0.665 V and -40 C on slow devices. The core works in weak inversion, so its current is close to proportional to absolute temperature (3.7 uA at ss and -40 C, 6.2 uA at ss and 125 C). The pump trim cancels this spread together with the spread of R and of the ring gain.

A PMOS mirror copies the core current into five unit devices in parallel under a cascode of five fins. A unit is a stack of two `nmos_rvt l=20n nfin=1` gates, and its cascode a stack of two `nmos_slvt l=20n nfin=1` gates. vbn is the gate of the units and of the cascode, and it is taken from the cascode's drain. The units' drain then sits at the difference between the gate voltages of the two flavours, about 0.135 V at tt. The pump DAC repeats this unit and its cascode on every bit, in the same stacked form, so each DAC unit carries exactly the bias unit's current (1.06 uA at tt) at any code. Every current source on vbn must use the unit with its cascode so that the ratio holds.

vcm is the source-gate voltage of a `pmos_rvt` stack below vdd, so it tracks the supply and the PMOS threshold of the ring header. A wide slvt follower closes a shunt loop around that reference and gives vcm a low output resistance. A standing sink of about 30 uA sets how much current vcm can take back from the loop resistor. vcm is decoupled by an ideal 1 pF capacitor, which also sets the dominant pole of the shunt loop.

### Quiet vcm

Noise on vcm reaches vctl through the loop resistor, so the gate of the vcm sinks is a filtered copy of the core's NMOS gate (ngate_quiet, 10 MOhm and 2 pF, corner 8 kHz). Above the corner the core's noise no longer reaches vcm. What remains is the noise of the reference leg itself, which falls with its current. The reference therefore runs at 20 uA: its sink is four times the core's degenerated device with a quarter of its resistor, and the PMOS stack has 32 fins. The degeneration also keeps the sink's own noise current low.

The filter would take about 20 us to settle from the core, so it is precharged during the bias wait. While en is low, and for an RC delay after en rises, the filter node is connected to a diode of its own that an eightfold copy of the core current feeds. When the delay ends, the two series switches of that path open and the middle node between them is held at ngate. The open switch next to the filter then has no voltage across it, so it cannot leak into the 10 MOhm resistor. The copy's current source turns off over about 20 ns, because a sharp edge kicks pgate and vbn. The copy matches ngate only to within a few millivolts, and that residue (quiet offset below) settles through the filter afterwards, with a time constant of 14 to 26 us over the passive corners.

| Corner | Bypass after en (ns) |
|---|---|
| tt | 52.5 |
| ss | 71.8 |
| ss, -40 C | 70.8 |
| ff | 37.0 |
| ff, 0.665 V, 125 C, passives 0.85 | 38.4 |
| ss, 0.665 V, 125 C, passives 0.85 | 39.6 |
| ff, 0.735 V, -40 C, passives 1.15 | 67.2 |

The bypass always ends after vcm and vbn have settled and inside the 100 ns bias wait.

### Start-up and shutdown

Start-up uses a 2 MOhm resistor from the buffered enable to ngate. It keeps about 0.2 uA flowing while enabled, so the zero-current state cannot hold, and it carries nothing while disabled. While en is low an NMOS holds the core off and another holds vbn at vss, and the delay capacitor is emptied at once, so a new enable gets a full bypass. vcm is then left to float up to about 0.45 to 0.53 V.

## Results

The figures come from `benches/bias_start.sp`, with en rising at 5 ns through an inverter, vcm loaded by the pump loop filter and one stacked unit under its stacked cascode on vbn. Settling is the last time that vcm or vbn is more than 2 mV from its value at 150 ns, counted from the enable edge. Bypass is the time from the enable edge to the fall of the bypass signal through vdd/2. The quiet offset is ngate_quiet minus ngate at 150 ns. Every figure was taken with `signoff sim benches/crossings.toml bias_start --corner C --out DIR` on commit 2b48e09, one run for each corner.

| Figure | tt | ss | ss, -40 C | ff |
|---|---|---|---|---|
| vdd - vcm (V) | 0.349 | 0.338 | 0.371 | 0.364 |
| vbn (V) | 0.364 | 0.369 | 0.380 | 0.364 |
| Unit drain, under the cascode (V) | 0.135 | 0.140 | 0.133 | 0.132 |
| Unit current (uA) | 1.06 | 1.23 | 0.74 | 1.01 |
| Settling after en (ns) | 22.4 | 32.8 | 34.8 | 16.2 |
| Bypass after en (ns) | 52.5 | 71.8 | 70.8 | 37.0 |
| Quiet offset (mV) | 1.24 | 2.79 | 0.73 | 0.11 |
| Supply current (uA) | 73.0 | 87.6 | 48.2 | 72.1 |
| vcm while disabled (V) | 0.49 | 0.45 | 0.47 | 0.52 |

The corners are tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives 1.15), ss at -40 C (0.665 V, passives 1.15) and ff (0.735 V, -40 C, passives 0.85), all at wire = 1. A run takes 60 s of CPU at tt (signoff sim and ngspice together, timed once on commit 1b9b0cd). The output resistance of vcm was not measured again after the changes (the pump's DC bench gave 42 to 384 Ohm over the corners before them).

### Wire load and crossings

The same bench ran at the crossings of the specification's ranges and at tt with both wire loads, on commit 2b48e09.

| Crossing | vdd - vcm (V) | Unit current (uA) | Settling, wire 1 and 2 (ns) | Bypass, wire 1 and 2 (ns) | Quiet offset (mV) | Supply current (uA) |
|---|---|---|---|---|---|---|
| ss, 0.665 V, -40 C, passives 1.15 | 0.371 | 0.74 | 34.8, 35.0 | 70.8, 71.0 | 0.73 | 48.2 |
| ff, 0.665 V, 125 C, passives 0.85 | 0.320 | 1.67 | 15.7, 15.7 | 38.4, 38.5 | 2.93 | 115.3 |
| ss, 0.665 V, 125 C, passives 0.85 | 0.379 | 1.86 | 23.5, 23.6 | 39.6, 39.7 | 2.44 | 128.1 |
| ff, 0.735 V, -40 C, passives 1.15 | 0.348 | 0.67 | 26.1, 26.2 | 67.2, 67.3 | -0.16 | 49.3 |
| tt | 0.349 | 1.06 | 22.4, 22.5 | 52.5, 52.6 | 1.24 | 73.0 |

The bias starts and settles within 35 ns at every crossing, and doubling the wire load moves the settling by less than 0.2 ns. The unit current follows the degeneration resistor and spans 0.67 to 1.86 uA, 2.8 to 1, which the pump trim takes up (pump note).

### Jitter by source

The model bench estimates the jitter of the locked loop by source, in ps rms from 1 to 125 MHz, at N = 12 and 20 and at both ends of the bandwidth window. Both tables come from `signoff sim signoff/pll.toml model --corner tt --at wire=1 --out DIR`, before the changes on commit c832528 (210 s of CPU) and after them on commit 2b48e09 (238 s of CPU). The pump in both runs is the switched pump of commit c832528 with its long gates.

Before, commit c832528:

| Case | Ring | Resistor | Pump and bias | Divider and PFD | Reference | Dither | Total |
|---|---|---|---|---|---|---|---|
| N = 12, 7 MHz | 0.867 | 0.851 | 2.284 | 0.127 | 0.088 | 0.833 | 2.722 |
| N = 12, 13 MHz | 0.688 | 0.673 | 1.806 | 0.175 | 0.121 | 0.530 | 2.125 |
| N = 20, 7 MHz | 0.976 | 0.843 | 2.262 | 0.127 | 0.088 | 1.153 | 2.852 |
| N = 20, 13 MHz | 0.777 | 0.667 | 1.789 | 0.175 | 0.121 | 0.571 | 2.150 |

After, commit 2b48e09:

| Case | Ring | Resistor | Pump and bias | Divider and PFD | Reference | Dither | Total |
|---|---|---|---|---|---|---|---|
| N = 12, 7 MHz | 0.871 | 0.878 | 0.522 | 0.127 | 0.088 | 1.009 | 1.686 |
| N = 12, 13 MHz | 0.691 | 0.695 | 0.443 | 0.175 | 0.121 | 0.521 | 1.214 |
| N = 20, 7 MHz | 0.977 | 0.870 | 0.518 | 0.127 | 0.088 | 1.006 | 1.736 |
| N = 20, 13 MHz | 0.777 | 0.688 | 0.439 | 0.175 | 0.121 | 0.685 | 1.336 |

After the changes at ss (commit d2c0d4e, circuits of 2b48e09, 262 s of CPU) and ff (commit 1b9b0cd, 245 s of CPU), with the same command at those corners:

| Case | Corner | Ring | Resistor | Pump and bias | Divider and PFD | Reference | Dither | Total |
|---|---|---|---|---|---|---|---|---|
| N = 12, 7 MHz | ss | 1.404 | 0.712 | 0.436 | 0.153 | 0.087 | 0.970 | 1.908 |
| N = 12, 13 MHz | ss | 1.130 | 0.564 | 0.370 | 0.207 | 0.118 | 0.647 | 1.486 |
| N = 20, 7 MHz | ss | 1.833 | 0.695 | 0.427 | 0.153 | 0.087 | 1.274 | 2.383 |
| N = 20, 13 MHz | ss | 1.477 | 0.551 | 0.362 | 0.207 | 0.118 | 0.845 | 1.840 |
| N = 12, 7 MHz | ff | 0.584 | 0.904 | 0.534 | 0.108 | 0.089 | 0.866 | 1.487 |
| N = 12, 13 MHz | ff | 0.457 | 0.715 | 0.457 | 0.149 | 0.123 | 0.475 | 1.092 |
| N = 20, 7 MHz | ff | 0.641 | 0.900 | 0.532 | 0.108 | 0.089 | 1.209 | 1.728 |
| N = 20, 13 MHz | ff | 0.503 | 0.712 | 0.455 | 0.149 | 0.123 | 0.415 | 1.085 |

The ss and ff corners were not run before the changes.

At tt the pump and bias took 4.6 times their 0.5 ps share before and take 1.04 times it after, at the 7 MHz end. After the changes they take 0.87 times it at ss and 1.07 times it at ff. In a development run of the model's pump noise deck at tt (commit 2b48e09), the reference PMOS stack gives 63% of the bias noise current into vctl at 1 MHz, the reference sink's resistor 27%, its devices 5% and the filter resistor 4%. Note that the estimate takes the white level of the bias noise at 1 MHz over the whole band, so the filter resistor counts for more there than it would with its roll-off.

## Design failures

- The first sizing gave 5.9 uA and vdd - vcm = 0.377 V at tt. The degeneration resistor was raised from 16 kOhm to 18 kOhm, and the vcm reference was resized.
- The first start-up bench held vcm through 10 kOhm to a source at vdd - 0.35 V, which hid the start from the disabled state. The bench now loads vcm with the loop filter only.
- With a 15 uA standing sink, vcm could not take back 10 uA at ss and -40 C (1.96 kOhm measured over +-10 uA), and an early pump DC bench pulled vcm up to 0.64 V with 63 uA forced into it. The sink was doubled. Note that vcm can still take back only about 30 uA at tt, so a forced pump current must stay well below that.
- Before the stacked bias, the output resistance of vcm at ss (384 Ohm) was above the 100 Ohm aimed for. It adds about 4% to the loop resistance during a forced trim, but not in lock, where the decoupling capacitor holds vcm. The pump DC bench now measures it as a 6.0 mV shift of vcm between the trim's two forced points at ss, which the trim reads as 3.4% more loop resistance. The cause was not investigated, and the resistance has not been measured on the present bias (open).
- With the cascode under the vbn unit, the unit's drain floats while the block is off, and the start-up bench's operating point failed at ff and at ss and -40 C. The bench sets a 10 GOhm shunt on every node, which leaks 40 pA at most.
- Two 20 nm gates in series carry less current than the 40 nm gates they replace, and the core ran at 6.2 uA (unit 1.24 uA at tt). The degeneration resistor was raised from 18 kOhm to 20 kOhm, and the vcm reference went from 7 to 8 fins, before the reference leg was resized for noise.
- A filter of 1 MOhm and 0.5 pF on the sinks' gate left the jitter estimate almost unchanged (2.24 ps of pump and bias against 2.37 ps, in a development run of the pump noise deck at tt). The estimate reads the bias noise at 1 MHz, and there the filtered noise of the 1 MOhm resistor (8.5e-24 A^2/Hz into vctl) is as large as the core noise it removes. 10 MOhm and 2 pF lower the resistor's share to 1.7e-26 A^2/Hz.
- With ngate filtered, the 5 uA reference leg alone held the estimate at 0.93 ps. The leg now runs at 20 uA with a degenerated sink (0.42 ps in the same development run, 0.52 ps in the model bench).
- With the bypass switch across the filter resistor, the 2 pF loaded ngate itself, and the 0.2 uA of the start-up resistor raised it by only 6.5 mV in 35 ns, so the core did not start during the bypass. The filter is now precharged from a copy of the core's diode instead.
- A single bypass switch between the copy's diode and the filter leaked once the copy turned off, and the filter node sat 21 mV below ngate at tt and 199 mV below it at ff with 125 C (operating point, 10 GOhm shunt on). The tee of two switches with its middle held at ngate brings this under 0.01 mV without the shunt. The bench's 10 GOhm shunt alone moves the node by about 0.5 mV at its operating point, which a 150 ns run does not show.
- Turning the copy's current source off with a sharp edge kicked vbn by 7 mV at the end of the bypass, which counted as unsettled. An RC of 2 MOhm and 10 fF on its gate brings the kick under 0.2 mV.
- With a diode of 16 fins, exactly eight times the core's, the copy settled 3 to 5 mV below ngate, and with 14 fins 3 to 11 mV above it. 15 fins leave -0.2 to +2.9 mV over the corners. This residue settles through the filter after the bypass and moves vcm by up to about 2 mV (estimated from the operating point) over the next 15 to 30 us, during the band search and trim of a cold start (open, small against the trim's 60 mV steps).
- The model's bias deck stalled at the enable edge at ff with trapezoidal integration once the filter was added (timestep too small on en). It now uses Gear integration, which gives the same vcm and settling at tt to the printed digits.
