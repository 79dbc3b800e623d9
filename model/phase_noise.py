# Ring phase noise from its impulse sensitivity and device noise

import itertools
import math
from pathlib import Path

import numpy as np

from . import fit, isf

FLICKER_HZ = 1e6
OUTPUTS = (*isf.NODES, "sum")
# A device counts at a node where its noise current there is above this share of its largest one
SIGNIFICANT = 0.01


class NoiseError(RuntimeError):
    pass


# Raw files

def read_raw(path):
    """Plots of an ngspice ASCII raw file: [{name: array}], in the order written. Repeated names (the kit's
    device reports some noise parts twice) keep their first column."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"can't read {path}: {error}") from None
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError):
            raise NoiseError(f"{path}: a plot has no variable or point count") from None
        names = [lines[index + 1 + number].split()[1] for number in range(count)]
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise NoiseError(f"{path}: a plot has no values")
        # Points are separated by blank lines
        values = []
        index += 1
        while index < len(lines) and len(values) < points * count and not lines[index].startswith("Title:"):
            if lines[index].strip():
                values.append(lines[index])
            index += 1
        words = " ".join(values).split()
        try:
            numbers = [float(word) for position, word in enumerate(words) if position % (count + 1)]
        except ValueError:
            raise NoiseError(f"{path}: a value is not a number") from None
        if len(numbers) != points * count or not all(map(math.isfinite, numbers)):
            raise NoiseError(f"{path}: a plot holds {len(numbers)} finite values, not {points * count}")
        table = np.array(numbers).reshape(points, count)
        plot = {}
        for column, name in enumerate(names):
            plot.setdefault(name, table[:, column])
        plots.append(plot)
    if not plots:
        raise NoiseError(f"{path} holds no plot")
    return plots


def device_noise(plot, within=("xdco.",)):
    """Per device, the white and flicker PSD (A^2/Hz through a 1 Ohm sense) at each frequency of a noise plot:
    {device: (white, flicker)}. A device is a name whose flicker part (_1overf) is listed. Devices outside the
    given instances (the bench's own sources and resistors) are left out."""
    if "frequency" not in plot:
        raise NoiseError("the noise plot has no frequency")
    found = {}
    for name, values in plot.items():
        if not name.startswith("onoise_") or f"{name}_1overf" not in plot:
            continue
        device = name[len("onoise_"):]
        if not any(part in device for part in within):
            continue
        total, flicker = values ** 2, plot[f"{name}_1overf"] ** 2
        found[device] = (np.maximum(total - flicker, 0.0), flicker)
    if not found:
        raise NoiseError("the noise plot lists no device of the block")
    return found


# Deck

def deck(dco_ports, band, fine, vcm, vdd, points, carrier_hz):
    """Noise at each bias point with the ring nodes held, read as the current into each held node and into all
    four together. The noise is taken at 1 MHz (flicker) and at the carrier (white)."""
    bits = fit.band_bits(dco_ports)
    lines = ["Ring device noise at its bias points", ".include header.spice", ".include cells.spice",
             "* KLU breaks the noise analysis. Source stepping alone finds no operating point at ff, so gmin stepping starts at once.",
             "* The stacked ring's operating point failed at ff with wire 2 without a 10 GOhm shunt on every node, whose own",
             "* noise lies far below the devices'",
             ".options sparse noopiter rshunt=1e10", "Vsup vdd 0 {vdd}", "Vgnd vss 0 0", "Ven en_src vss {vdd}", "Ren en_src en 1k",
             "* Start gmin stepping with the enable at its supply. At one bias point of the ring near 3 GHz at ff it",
             "* otherwise ended at en = -8 V with the header's stack at -5.6 kV, and the noise came out 1e11 times too large.",
             ".nodeset v(en)={vdd}"]
    for bit in range(bits):
        lines += [f"Vband{bit} band{bit}_src vss {vdd * (band >> bit & 1):.6g}", f"Rband{bit} band{bit}_src band{bit} 1k"]
    for port, level in fit.spice.fine_levels(fine).items():
        lines += [f"V{port} {port}_src vss {vdd * level:.6g}", f"R{port} {port}_src {port} 1k"]
    lines += [f"Vctl vctl vss dc {vcm:.6g} ac 1", fit.dco_instance(dco_ports, "Xdco", {})]
    for node in isf.NODES:
        lines += [f"Vhold_{node} {isf.node_path(node)} vss 0", f"Hsense_{node} sense_{node} 0 Vhold_{node} 1"]
    lines.append("Bsense_sum sense_sum 0 v=" + "+".join(f"v(sense_{node})" for node in isf.NODES))
    # Each spectrum is written from plot noise1 and then destroyed, so that the next one is noise1 again
    lines += [".control", "set filetype=ascii", "set appendwrite"]
    for number, (_, volts) in enumerate(points):
        lines += [f"alter vhold_{node} dc = {volts[node]:.9g}" for node in isf.NODES]
        for output in OUTPUTS:
            lines += [f"noise v(sense_{output}) vctl lin 2 {FLICKER_HZ:.6g} {carrier_hz:.6g} 1", "setplot noise1",
                      "write ring_noise.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gather(plots, count, spread=100.0):
    """Noise plots in deck order, as [point][output] = {device: (white, flicker)}.

    The ring's noise moves by a few times over the cycle. A bias point whose total white noise into the held
    nodes lies more than spread times from the median of the points stands on an operating point that is not
    the ring's, and fails the run."""
    spectra = [plot for plot in plots if "frequency" in plot]
    if len(spectra) != count * len(OUTPUTS):
        raise NoiseError(f"the noise run wrote {len(spectra)} spectra, not {count * len(OUTPUTS)}")
    found = [[device_noise(spectra[point * len(OUTPUTS) + index]) for index in range(len(OUTPUTS))]
             for point in range(count)]
    totals = np.array([sum(white[-1] for white, _ in point[-1].values()) for point in found])
    middle = float(np.median(totals))
    for point, total in enumerate(totals):
        if not middle / spread <= total <= middle * spread:
            raise NoiseError(f"bias point {point} gives {total:.3g} A^2/Hz of white noise into the held nodes, "
                             f"against a median of {middle:.3g} over the cycle")
    return found


# Combination

def signs(magnitudes, total):
    """Relative signs of one device's noise current at the held nodes, from the magnitudes at each node and the
    magnitude into all of them together: the sign pattern whose sum comes nearest."""
    nodes = list(magnitudes)
    if len(nodes) == 1:
        return {nodes[0]: 1.0}
    best = None
    for pattern in itertools.product((1.0, -1.0), repeat=len(nodes) - 1):
        chosen = (1.0, *pattern)
        miss = abs(abs(sum(sign * magnitudes[node] for sign, node in zip(chosen, nodes))) - total)
        if best is None or miss < best[0]:
            best = (miss, dict(zip(nodes, chosen)))
    return best[1]


def combine(sensitivity, noise, phases, frequencies, white_at=-1):
    """Hajimiri's combination of the nodes' ISFs with the devices' cyclostationary noise.

    sensitivity: {node: (phases, ISF in rad/C)}; noise: [point][output] = {device: (white, flicker)}, per
    frequency; phases: the bias points' phases; frequencies: those of the noise, 1 MHz first. The flicker is
    read at the first and the white at white_at, the carrier by default. The effective ISF of a device is the
    sum over the nodes it reaches of the node's ISF times its noise current amplitude there, signed as it
    enters each node.

    Returns (white, flicker, exponent, per-device shares), where S_phi(f) = (white + flicker (1 MHz / f)^exponent)
    / (2 pi f)^2 in rad^2/Hz, single-sided: white is the mean square of the effective ISF against white noise,
    flicker the square of its mean against flicker noise.
    """
    count = len(phases)
    values = {node: isf.periodic(*sensitivity[node], phases) for node in isf.NODES}
    devices = sorted(set().union(*(noise[point][index].keys() for point in range(count) for index in range(len(isf.NODES)))))
    white_total = flicker_total = 0.0
    flicker_low = flicker_high = 0.0
    shares = {}
    for device in devices:
        white_isf, flicker_isf = np.zeros(count), np.zeros(count)
        for point in range(count):
            reached = {node: noise[point][index].get(device) for index, node in enumerate(isf.NODES)}
            amplitude = {node: math.sqrt(part[0][white_at]) for node, part in reached.items() if part is not None}
            if not amplitude:
                continue
            largest = max(amplitude.values())
            if largest == 0:
                continue
            amplitude = {node: value for node, value in amplitude.items() if value > SIGNIFICANT * largest}
            summed = noise[point][len(isf.NODES)].get(device)
            if summed is None:
                raise NoiseError(f"{device} has noise at a held node but none in the sum")
            pattern = signs(amplitude, math.sqrt(summed[0][white_at]))
            for node, sign in pattern.items():
                white_isf[point] += sign * values[node][point] * amplitude[node]
                flicker = reached[node][1]
                flicker_isf[point] += sign * values[node][point] * math.sqrt(flicker[0])
                flicker_low += flicker[0]
                flicker_high += flicker[-1]
        white = float(np.mean(white_isf ** 2))
        flicker = float(np.mean(flicker_isf)) ** 2
        white_total += white
        flicker_total += flicker
        shares[device] = (white, flicker)
    if not white_total > 0:
        raise NoiseError("the ring's devices give no white noise")
    exponent = 1.0
    if flicker_low > 0 and flicker_high > 0:
        exponent = math.log(flicker_low / flicker_high) / math.log(frequencies[-1] / frequencies[0])
    return white_total, flicker_total, exponent, shares


def phase_psd(frequencies, white, flicker, exponent):
    """Free-running phase noise S_phi in rad^2/Hz, single-sided."""
    frequencies = np.asarray(frequencies, dtype=float)
    return (white + flicker * (FLICKER_HZ / frequencies) ** exponent) / (2 * math.pi * frequencies) ** 2


def dbc(psd):
    """L(f) in dBc/Hz from a single-sided S_phi."""
    return 10 * np.log10(np.asarray(psd) / 2)


def measure(runner, netlist, dco_ports, band, fine, vcm, vdd, period_guess, name, charge=None):
    """Kick the ring at one operating point, take its device noise at the bias points and combine them."""
    kicked = isf.kick(runner, netlist, dco_ports, band, fine, vcm, vdd, period_guess, f"{name}_kicks", charge)
    carrier = 1 / kicked["period_s"]

    # The deck appends every spectrum to one raw file, so a file left from an earlier run must go first
    raw = runner.folder / "ring_noise.raw"
    raw.unlink(missing_ok=True)
    runner.deck(f"{name}_noise", deck(dco_ports, band, fine, vcm, vdd, kicked["points"], carrier))
    plots = read_raw(raw)
    raw.replace(runner.folder / f"{name}_noise.raw")
    noise = gather(plots, len(kicked["points"]))
    phases = np.array([phase for phase, _ in kicked["points"]])
    white, flicker, exponent, shares = combine(kicked["isf"], noise, phases, (FLICKER_HZ, carrier))
    return kicked | {"white": white, "flicker": flicker, "exponent": exponent, "shares": shares, "carrier_hz": carrier}
