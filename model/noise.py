# Jitter of the locked loop, by source

import argparse
import copy
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import analysis, blocks, fit, parameters as parameter_file, phase_noise, run
from .integral import LOCK_SHIFT

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
LOW_HZ, HIGH_HZ = 1e6, 125e6
RATIOS = (12, 20)
BANDWIDTHS_HZ = (7e6, 13e6)
SOURCES = ("ring", "resistor", "pump_bias", "divider_pfd", "reference", "dither")
REFERENCE_DBC = -150.0
# Pump on time in lock: the PFD's reset pulse, 23.7 ps (ff) to 43.5 ps (ss), and the limit cycle's few ps
PUMP_ON_S = 50e-12
# Divider and PFD, an upper estimate: kT/C on each switching node from the ring's output to the PFD's flop,
# over the slope of its edge (outbuf 2, prescaler 3, swallow 3, PFD 4 stages)
EDGE_STAGES = 12
EDGE_NODE_F = 0.3e-15
EDGE_TIME_S = 25e-12
DITHER_SETTLE = 300
DITHER_CYCLES = 1024
# Pump code at which the transfer is computed before it is scaled to the wanted G
SHAPE_CODE = 21


class NoiseEstimateError(RuntimeError):
    pass


# Spectra

def grid(points=801):
    return np.geomspace(LOW_HZ, HIGH_HZ, points)


def integrate(frequencies, psd):
    """Integral of a PSD over its frequencies (trapezoid), the variance in the band."""
    frequencies, psd = np.asarray(frequencies, dtype=float), np.asarray(psd, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != psd.shape or frequencies.size < 2:
        raise NoiseEstimateError("a PSD needs two equal rows of two points or more")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)) or np.any(np.diff(frequencies) <= 0):
        raise NoiseEstimateError("a PSD must be finite and not negative, over rising frequencies")
    return float(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(frequencies)))


def periodogram(series, rate):
    """One-sided PSD of a sampled series with its mean removed, Hann-windowed: (frequencies, PSD)."""
    series = np.asarray(series, dtype=float)
    if series.ndim != 1 or series.size < 64 or not np.all(np.isfinite(series)):
        raise NoiseEstimateError("a series needs 64 finite samples or more")
    window = np.hanning(series.size)
    spectrum = np.fft.rfft((series - series.mean()) * window)
    psd = np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    psd[1:(series.size + 1) // 2] *= 2
    return np.fft.rfftfreq(series.size, 1 / rate), psd


def band_rms(series, rate, low=LOW_HZ, high=HIGH_HZ):
    """RMS of a sampled series within a band of frequencies."""
    frequencies, psd = periodogram(series, rate)
    inside = (frequencies >= low) & (frequencies <= high)
    return math.sqrt(float(np.sum(psd[inside])) * rate / series.size)


# Loop transfer

class Loop:
    """The proportional loop in one band at any G: the model's H(z) at SHAPE_CODE, scaled. H is proportional to
    Icp Kv/f, so a trim that lands on G scales it and changes nothing else."""

    def __init__(self, parameters, band):
        self.shape = analysis.open_loop(parameters, SHAPE_CODE, band)
        self.shape_gain = blocks.loop_gain(parameters, SHAPE_CODE, band)
        self.period = 1 / parameters["reference_hz"]
        self.frequencies = np.geomspace(1e5, parameters["reference_hz"] / 2, 2000)
        self.table = self.open_loop(self.frequencies)

    def open_loop(self, hertz):
        z = np.exp(2j * np.pi * np.atleast_1d(hertz) * self.period)
        return z, np.array([self.shape(point) for point in z]) / self.shape_gain

    def transfer(self, gain, hertz):
        """T(z) = H / (z - 1 + H) on the unit circle."""
        z, shape = self.open_loop(hertz)
        return gain * shape / (z - 1 + gain * shape)

    def bandwidth(self, gain):
        """-3 dB point of T, as the model's bandwidth row reads it."""
        found = self._crossing(gain)
        if found is None:
            raise NoiseEstimateError(f"G = {gain:.3f} gives no -3 dB point below f_ref / 2")
        low, high = found
        for _ in range(40):
            middle = math.sqrt(low * high)
            if abs(self.transfer(gain, middle)[0]) < 1 / math.sqrt(2):
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    def _crossing(self, gain):
        """The table's two frequencies around the -3 dB point, or None where T stays above it."""
        z, shape = self.table
        below = np.nonzero(np.abs(gain * shape / (z - 1 + gain * shape)) < 1 / math.sqrt(2))[0]
        if below.size == 0 or below[0] == 0:
            return None
        return self.frequencies[below[0] - 1], self.frequencies[below[0]]

    def gain_for(self, hertz):
        """G at which the bandwidth is hertz: a trim that leaves the loop at that end of its window. A G whose
        loop stays above -3 dB up to f_ref / 2 counts as too high."""
        low, high = 0.01, 0.9
        if self._crossing(low) is None or not self.bandwidth(low) < hertz:
            raise NoiseEstimateError(f"no G from {low} to {high} gives a bandwidth of {hertz / 1e6:.1f} MHz")
        for _ in range(40):
            middle = (low + high) / 2
            if self._crossing(middle) is not None and self.bandwidth(middle) < hertz:
                low = middle
            else:
                high = middle
        gain = (low + high) / 2
        if self._crossing(gain) is None or abs(self.bandwidth(gain) / hertz - 1) > 1e-3:
            raise NoiseEstimateError(f"no G from 0.01 to 0.9 gives a bandwidth of {hertz / 1e6:.1f} MHz")
        return gain


# Sources into vctl

def pump_spectra(plots, points):
    """Pump and bias noise from the pump_noise deck's spectra, as (white, flicker at 1 MHz, exponent) current
    PSDs into the held vctl: {"bias": idle without the resistor, "resistor": the loop resistor as simulated,
    "on": {code: what both sources add while on}}."""
    if len(plots) != len(points) or not points or points[0] != "idle":
        raise NoiseEstimateError(f"the pump noise run wrote {len(plots)} spectra for the points {points}")
    within = ("xcp.", "xbias.")
    idle = phase_noise.device_noise(plots[0], within)
    frequencies = plots[0]["frequency"]
    if frequencies[0] != phase_noise.FLICKER_HZ:
        raise NoiseEstimateError("the pump noise run does not start at 1 MHz")

    def summary(parts):
        white = sum(part[0][0] for part in parts)
        low = sum(part[1][0] for part in parts)
        high = sum(part[1][-1] for part in parts)
        exponent = math.log(low / high) / math.log(frequencies[-1] / frequencies[0]) if low > 0 and high > 0 else 1.0
        return white, low, exponent

    resistor = [part for device, part in idle.items() if device.endswith(".rloop")]
    if len(resistor) != 1:
        raise NoiseEstimateError("the pump noise run lists no loop resistor (xcp.rloop)")
    result = {"resistor": summary(resistor), "bias": summary([part for device, part in idle.items() if not device.endswith(".rloop")]),
              "on": {}}
    for plot, point in zip(plots[1:], points[1:]):
        if not point.isdigit():
            raise NoiseEstimateError(f"the pump noise point {point!r} is not a code")
        on = phase_noise.device_noise(plot, within)
        extra = []
        for device, (white, flicker) in on.items():
            base = idle.get(device, (np.zeros_like(white), np.zeros_like(flicker)))
            extra.append((np.maximum(white - base[0], 0.0), np.maximum(flicker - base[1], 0.0)))
        result["on"][int(point)] = summary(extra)
    return result


def read_pump_noise(folder, log):
    points = [line.split()[1] for line in log.splitlines() if line.startswith("pump_noise_point ") and len(line.split()) == 2]
    return pump_spectra(phase_noise.read_raw(Path(folder) / "pump_noise.raw"), points)


def level(summary, frequencies):
    white, flicker, exponent = summary
    return white + flicker * (phase_noise.FLICKER_HZ / np.asarray(frequencies)) ** exponent


def pump_on(parameters, spectra, current):
    """Noise that the pump adds while on, at a current, interpolated between the simulated codes."""
    codes = sorted(spectra["on"])
    currents = [(blocks.pump_current(parameters, code, "up") + blocks.pump_current(parameters, code, "down")) / 2 for code in codes]
    if not currents[0] <= current <= currents[-1]:
        raise NoiseEstimateError(f"a pump current of {current * 1e6:.1f} uA lies outside the simulated codes")
    white = float(np.interp(current, currents, [spectra["on"][code][0] for code in codes]))
    flicker = float(np.interp(current, currents, [spectra["on"][code][1] for code in codes]))
    exponent = float(np.interp(current, currents, [spectra["on"][code][2] for code in codes]))
    return white, flicker, exponent


def vctl_factor(parameters, band, carrier_hz, frequencies, closed):
    """From a current PSD into vctl (A^2/Hz) to the output's timing PSD (s^2/Hz): through the loop filter, the
    header pole and Kv to the ring's phase, shaped by 1 - T."""
    network = parameters["network"]
    frequencies = np.asarray(frequencies, dtype=float)
    s = 2j * np.pi * frequencies
    impedance = network["resistance_ohm"] / (1 + s * network["resistance_ohm"] * network["capacitance_f"])
    header = 1 / (1 + s * network["header_tau_s"])
    kv = blocks.kvf(parameters, band) * carrier_hz
    phase = np.abs(impedance * header) ** 2 * kv ** 2 / frequencies ** 2
    return phase * np.abs(1 - closed) ** 2 / (2 * np.pi * carrier_hz) ** 2


# Dither

def trimmed(parameters, band, gain):
    """Parameters whose pump gives exactly G at SHAPE_CODE in a band."""
    scaled = copy.deepcopy(parameters)
    factor = gain / blocks.loop_gain(parameters, SHAPE_CODE, band)
    for key in ("up_a", "down_a"):
        scaled["pump"][key] = [value * factor for value in parameters["pump"][key]]
    return scaled


def dither(parameters, ratio, gain, settle=DITHER_SETTLE, cycles=DITHER_CYCLES):
    """The model's own locked run at lock gain: (band rms in s, its phase errors). It is a noiseless,
    deterministic limit cycle of the sampler and the modulator."""
    band, _ = blocks.target_codes(parameters, ratio)
    start = {"ratio": ratio, "icp": SHAPE_CODE, "fine_offset": 0, "ki_start": LOCK_SHIFT, "phase_error_s": 0.0}
    outcome = run.simulate(trimmed(parameters, band, gain), start, settle + cycles)
    errors = outcome["phase_error_s"][settle:]
    if not np.all(np.isfinite(errors)) or np.max(np.abs(errors)) > 50e-12:
        raise NoiseEstimateError(f"the model's locked run at N = {ratio}, G = {gain:.3f} leaves lock")
    return band_rms(errors, parameters["reference_hz"]), errors


# Whole estimate

def edge_jitter(temperature_c, vdd):
    """Upper estimate of one divided edge's thermal jitter, in s."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(EDGE_STAGES * kt / EDGE_NODE_F) * EDGE_TIME_S / vdd


def case(parameters, ring, spectra, ratio, bandwidth_hz, temperature_c, vdd, frequencies):
    """Each source's output timing PSD and rms at one ratio and one end of the bandwidth window."""
    band, _ = blocks.target_codes(parameters, ratio)
    carrier = ratio * parameters["reference_hz"]
    loop = Loop(parameters, band)
    gain = loop.gain_for(bandwidth_hz)
    closed = loop.transfer(gain, frequencies)
    current = gain / (parameters["network"]["resistance_ohm"] * blocks.kvf(parameters, band))
    duty = PUMP_ON_S * parameters["reference_hz"]
    white, flicker, exponent = pump_on(parameters, spectra, current)
    to_output = vctl_factor(parameters, band, carrier, frequencies, closed)
    kt = BOLTZMANN * (temperature_c + 273.15)
    reference = 2 * 10 ** (REFERENCE_DBC / 10) / (2 * np.pi * parameters["reference_hz"]) ** 2

    psd = {
        "ring": phase_noise.phase_psd(frequencies, ring["white"], ring["flicker"], ring["exponent"])
        * np.abs(1 - closed) ** 2 / (2 * np.pi * carrier) ** 2,
        "resistor": 4 * kt / parameters["network"]["resistance_ohm"] * to_output,
        "pump_bias": (level(spectra["bias"], frequencies) + duty * white
                      + duty ** 2 * flicker * (phase_noise.FLICKER_HZ / frequencies) ** exponent) * to_output,
        "divider_pfd": 2 * edge_jitter(temperature_c, vdd) ** 2 / parameters["reference_hz"] * np.abs(closed) ** 2,
        "reference": reference * np.abs(closed) ** 2,
    }
    rms = {name: math.sqrt(integrate(frequencies, values)) for name, values in psd.items()}
    rms["dither"], errors = dither(parameters, ratio, gain)
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    return {"ratio": ratio, "bandwidth_hz": bandwidth_hz, "gain": gain, "band": band, "pump_current_a": current,
            "carrier_hz": carrier,
            "rms_s": rms, "total_s": total, "psd": psd, "dither_errors_s": errors}


def worst(cases):
    """The case with the largest total; on a tie, the first."""
    if not cases:
        raise NoiseEstimateError("no case to choose from")
    return max(cases, key=lambda entry: entry["total_s"])


def reachable(parameters):
    """The ratios whose frequency some band reaches, and a note for each that none does."""
    found, notes = [], []
    for ratio in RATIOS:
        try:
            blocks.target_codes(parameters, ratio)
            found.append(ratio)
        except ValueError as error:
            notes.append(f"N = {ratio} lies outside the fitted ring's range here ({error})")
    return found, notes


def estimate(runner, netlist, parameters, corner):
    """Ring phase noise at N = 12 and 20 on transistors, pump and bias noise, and the loop's jitter by source at
    both ratios and both ends of the bandwidth window. Returns (figures, details).

    jitter_ps is the worst of all four cases. A ratio that no band reaches cannot be estimated, so jitter_ps is
    then left out and the other ratio's figures are given alone, with a note."""
    before = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    dco_ports = fit.ports(netlist, "dco")
    vcm, vdd, temperature = parameters["bias"]["vcm_v"], float(corner["vdd"]), float(corner["temp"])
    ratios, notes = reachable(parameters)
    if not ratios:
        raise NoiseEstimateError("; ".join(notes))

    # Ring at both ends of the range, then the pump and bias
    rings = {}
    for ratio in ratios:
        band, fine = blocks.target_codes(parameters, ratio)
        fine = int(round(fine))
        print(f"noise: ring at N = {ratio}, band {band}, fine {fine}", flush=True)
        rings[ratio] = phase_noise.measure(runner, netlist, dco_ports, band, fine, vcm, vdd,
                                           blocks.period(parameters, band, fine), f"ring_n{ratio}")
        rings[ratio] |= {"band": band, "fine": fine}
    (runner.folder / "pump_noise.raw").unlink(missing_ok=True)
    spectra = read_pump_noise(runner.folder, runner.deck("pump_noise"))

    # Loop, both ratios and both ends of the bandwidth window
    frequencies = grid()
    cases = []
    for ratio in ratios:
        for hertz in BANDWIDTHS_HZ:
            print(f"noise: loop at N = {ratio}, {hertz / 1e6:.0f} MHz", flush=True)
            cases.append(case(parameters, rings[ratio], spectra, ratio, hertz, temperature, vdd, frequencies))
    chosen = worst(cases)

    after = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(late.ru_utime + late.ru_stime - early.ru_utime - early.ru_stime for early, late in zip(before, after))
    figures = {} if notes else {"jitter_ps": chosen["total_s"] * 1e12}
    figures |= {"jitter_worst_n": chosen["ratio"], "jitter_worst_bandwidth_mhz": chosen["bandwidth_hz"] / 1e6}
    figures |= {f"jitter_{name}_ps": chosen["rms_s"][name] * 1e12 for name in SOURCES}
    for entry in cases:
        figures[f"jitter_n{entry['ratio']}_bw{entry['bandwidth_hz'] / 1e6:.0f}_ps"] = entry["total_s"] * 1e12
    for ratio, ring in rings.items():
        figures |= {f"ring_pn_1mhz_n{ratio}_dbc": float(phase_noise.dbc(phase_noise.phase_psd(1e6, ring["white"], ring["flicker"], ring["exponent"]))),
                    f"ring_flicker_corner_n{ratio}_mhz": corner_hz(ring) / 1e6,
                    f"ring_power_n{ratio}_uw": ring["power_w"] * 1e6}
    figures["jitter_cpu_s"] = cpu
    details = {"rings": rings, "spectra": spectra, "cases": cases, "worst": chosen, "frequencies": frequencies,
               "corner": corner, "notes": notes + ["jitter_ps is not printed, because it must cover every ratio"] * bool(notes)}
    return figures, details


def corner_hz(ring):
    """Offset at which the ring's flicker and white phase noise are equal."""
    if ring["flicker"] <= 0:
        return 0.0
    return phase_noise.FLICKER_HZ * (ring["flicker"] / ring["white"]) ** (1 / ring["exponent"])


def table(details):
    """Lines of the rings' kick runs and of the jitter by source, in ps, for every case."""
    lines = list(details["notes"])
    for ratio, ring in details["rings"].items():
        lines.append(f"ring at N = {ratio}: band {ring['band']}, fine {ring['fine']}, {1e-9 / ring['period_s']:.4f} GHz, "
                     f"kick {ring['charge_c'] * 1e15:.3f} fC, largest shift {ring['largest_shift']:.2%} of a period, "
                     f"fit residual {ring['residual_s'] * 1e15:.1f} fs, white {ring['white']:.4g} rad^2/s^2/Hz, "
                     f"flicker {ring['flicker']:.4g} at 1 MHz, exponent {ring['exponent']:.3f}")
    lines.append(f"{'case':<14}" + "".join(f"{name:>12}" for name in SOURCES) + f"{'total':>10}")
    for entry in details["cases"]:
        name = f"N={entry['ratio']} {entry['bandwidth_hz'] / 1e6:.0f} MHz"
        lines.append(f"{name:<14}" + "".join(f"{entry['rms_s'][source] * 1e12:12.3f}" for source in SOURCES)
                     + f"{entry['total_s'] * 1e12:10.3f}")
    return lines


def save(details, path):
    """The spectra of the worst case and the rings' phase noise, for the plot."""
    chosen = details["worst"]
    data = {"corner": details["corner"]["name"], "ratio": chosen["ratio"], "bandwidth_hz": chosen["bandwidth_hz"],
            "carrier_hz": chosen["carrier_hz"], "frequencies_hz": list(map(float, details["frequencies"])),
            "output_psd_s2_per_hz": {name: list(map(float, values)) for name, values in chosen["psd"].items()},
            "rms_ps": {name: value * 1e12 for name, value in chosen["rms_s"].items()},
            "dither_errors_s": list(map(float, chosen["dither_errors_s"])),
            "rings": {str(ratio): {key: ring[key] for key in ("white", "flicker", "exponent", "period_s", "power_w", "band", "fine")}
                      for ratio, ring in details["rings"].items()}}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Jitter estimate by source at one corner, from a fit's parameters")
    parser.add_argument("parameters", help="parameters.json of the fit at the same corner")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--out", help="folder of the runs and of jitter.json")
    arguments = parser.parse_args()

    parameters = parameter_file.load(arguments.parameters)
    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or fit.ROOT / "build" / "noise" / corner["name"])
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "corner_header.spice"
        header.write_text(spice.header(corner))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("noise: SIGNOFF_NETLIST is not set; name a netlist of the cells")
    runner = fit.Runner(folder, header, netlist)
    figures, details = estimate(runner, runner.folder / "cells.spice", parameters, corner)
    save(details, runner.folder / "jitter.json")
    for line in table(details):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
