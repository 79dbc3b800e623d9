# Charge pump

The charge pump (`circuits/cp.sp`) drives the loop's control voltage vctl from the PFD pulses and contains the loop filter (10 kOhm from vctl to vcm, 150 fF from vctl to vss). It has 62 devices.

```
.subckt cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd vss
```

| Port | Direction | Function |
|---|---|---|
| up, upb | in | PFD up pulse and its complement. While up is high the pump sinks Icp from vctl, so vctl falls and the ring speeds up. Only upb is used inside |
| dn, dnb | in | PFD down pulse and its complement. While dn is high the pump sources Icp into vctl, so vctl rises. Only dn is used inside |
| icp5 to icp0 | in | Binary pump code, Icp = code x 1 uA (nominal 21) |
| en | in | High enables the pump. Low gives no current in either direction |
| force_up, force_dn | in | Hold the pump as if up or dn were high, for the trim |
| vbn | in | Unit gate voltage from the bias block |
| vcm | in | Rest point of vctl, the far end of the loop resistor |
| vctl | out | Control voltage to the ring header |
| vdd, vss | supply | |

## Design

The current is set by a DAC of `nmos_rvt l=40n` devices on vbn, with 2^k unit fins for bit k. Each bit gate is driven by an inverter supplied from vbn, so a selected bit sees exactly vbn and no switch sits in series with the mirror devices. The DAC current flows through a PMOS diode (pgate), which biases the source device and a replica source.

The output devices are switched at their sources, so vctl only sees the drains of the two output devices and never a switch. The switch gates swing from rail to rail, which keeps their drop near 20 mV at code 21. The reference diode and both replica devices have identical always-on switches, so every branch sees the same degeneration. force_up and force_dn drive switches in parallel with the pulse switches, of the same size.

An error amplifier (slvt NMOS pair with a PMOS mirror load and a resistor tail) sets the gate of the sink devices so that the replica drain equals vctl. The replica source and sink then carry equal currents at the voltage of vctl, so the output currents match across the compliance range. The amplifier output and pgate each carry an ideal 200 fF capacitor, which keeps the gates steady against the pulses and sets the dominant pole of the replica loop.

While the sink is forced, the output sink device forms a positive loop through the loop resistor, against the negative loop through the replica. The replica loop wins because the replica drain impedance (about 50 kOhm at 21 uA) is well above 10 kOhm. Keep the output and replica devices at l=20n or longer to hold that margin.

Note that only upb and dn are used, because each needs exactly one inversion to reach the active level of its switch. up and dnb are not loaded by the pump. The sink pulse is therefore driven one PFD inverter earlier than the source pulse, which shifts the two pulses but keeps their widths.

## Results

The figures come from three benches. `benches/cp_dc.sp` holds vctl with a source at vcm - 80 mV, vcm and vcm + 80 mV, forces the pump up or down, and removes the loop resistor current. `benches/cp_lock.sp` pulses up and dn together for 35 ps at 250 MHz, rebuilt through kit-sized inverters from 15 ps edges, and takes the net charge per cycle from the mean loop resistor current over the last eight of 16 cycles. The bias block is included in both. A positive up current is sunk from vctl, and a positive down current is sourced into it. Mismatch is (up - down) over their mean.

DC currents (uA) and mismatch, from `cp_dc.sp`:

| Corner | Code | vctl | Up | Down | Mismatch (%) |
|---|---|---|---|---|---|
| tt | 21 | vcm - 80 mV | 22.64 | 22.66 | -0.11 |
| tt | 21 | vcm | 21.80 | 21.85 | -0.24 |
| tt | 21 | vcm + 80 mV | 20.89 | 20.98 | -0.41 |
| tt | 63 | vcm - 80 mV | 62.06 | 62.30 | -0.39 |
| tt | 63 | vcm | 60.28 | 60.63 | -0.58 |
| tt | 63 | vcm + 80 mV | 57.92 | 58.46 | -0.94 |
| ss | 21 | vcm - 80 mV | 26.45 | 26.53 | -0.30 |
| ss | 21 | vcm | 25.66 | 25.80 | -0.52 |
| ss | 21 | vcm + 80 mV | 24.62 | 24.83 | -0.87 |
| ss | 63 | vcm - 80 mV | 64.34 | 64.93 | -0.90 |
| ss | 63 | vcm | 62.04 | 62.80 | -1.22 |
| ss | 63 | vcm + 80 mV | 57.66 | 59.04 | -2.36 |
| ss, -40 C | 21 | vcm | 14.41 | 14.45 | -0.29 |
| ss, -40 C | 63 | vcm + 80 mV | 39.26 | 39.55 | -0.72 |
| ff | 21 | vcm | 20.50 | 20.52 | -0.10 |
| ff | 63 | vcm + 80 mV | 55.68 | 55.96 | -0.50 |

The largest mismatch over all six points is 0.94% at tt, 2.36% at ss, 0.72% at ss and -40 C and 0.50% at ff. The current follows the bias core, so it is proportional to absolute temperature and is trimmed with the rest of the loop gain.

Lock and supply, from `cp_lock.sp` at code 21:

| Figure | tt | ss | ff |
|---|---|---|---|
| Net charge per cycle (fC) | 0.033 | 0.104 | 0.023 |
| vctl ripple, peak to peak (mV) | 0.85 | 1.06 | 0.85 |
| up and dn width at vdd/2 (ps) | 35.5, 35.7 | 35.8, 36.1 | 35.5, 35.6 |
| Pump supply current (uA) | 47.3 | 54.9 | 45.3 |

For scale, the same bench at tt with dn held low gives -0.95 fC per cycle from the up pulse alone. The ss and ff lock runs were made with an earlier vcm buffer in the bias block (a reference of l=20n nfin=4 and half the standing sink), and the tt run with the final one. The net charge is taken between vctl and vcm, so the change in vcm does not enter it, but those two runs were not repeated.

The corners are tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives 1.15), ss at -40 C (0.665 V, passives 1.15) and ff (0.735 V, -40 C, passives 0.85), all at wire = 1. The doubled wire load, the crossings of slow devices with fast passives, and mismatch were not run. The lock bench takes about 100 s of CPU, and the DC bench 4 s.

## Design failures

- The first cut switched the outputs with transmission gates on vctl and forced the pump with single switches. The force switches dropped 86 mV (source) and 58 mV (sink), the mismatch reached 9.6% at code 63, and the sourced current stopped at 18 uA when the bench pulled vcm up. The switches were moved to the sources of the output devices, with full gate drive and copies in the replica branch.
- With source switches only on the output and replica branches, the reference diode had no matching degeneration, and the pump gave 15.7 uA at code 21 and 35 uA at code 63. An always-on switch of the same size was added to the reference diode.
- The first lock run had the pulse source inverted, so up and dn were held high for most of the cycle. The source polarity was corrected.
