# Block benches and the model's fit at one corner

import argparse
import json
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from . import blocks, parameters as parameter_file
from .network import REFERENCE_HZ

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import spice  # noqa: E402

FINE_TOP = 1023
# Pump codes of the DC sweep, interpolated between, and the codes whose current is also taken at vcm -+80 mV
PUMP_CODES = (1, 2, 4, 6, 8, 11, 14, 17, 21, 25, 29, 32, 36, 40, 47, 55, 63)
SLOPE_CODES = (8, 32, 63)
SLOPE_MV = 80
# Fine codes that give the fine bank's knots, and codes held back to check the fit
# The knots lie on both sides of every unit boundary, so each unit's own weight and the curvature along
# the code are measured, and the binary bits' weights shape the codes between them.
FINE_KNOTS = tuple(sorted(code for unit in range(1, 16) for code in (64 * unit - 1, 64 * unit)))
SHAPE_CHECKS = (100, 900)
# vctl offsets from rest: Kv/f in three bands, steps there and back for the header's delay, and the
# ring's curve over the pump's compliance in one band
KV_OFFSETS = (-0.02, 0.02)
HEADER_OFFSETS = (0.0, -0.02, 0.0, 0.02, 0.0)
PAIRS = ((0.0, -0.02), (-0.02, 0.0), (0.0, 0.02), (0.02, 0.0))
CURVE_OFFSETS = (-0.08, -0.04, 0.04, 0.08)
# Edges of the generated decks, kept off whole picoseconds so that no breakpoint lands within rounding
# of a time step
CODE_EDGE = 15.3e-12
VCTL_EDGE = 10.3e-12


class FitError(RuntimeError):
    pass


# Netlist

def ports(netlist, name):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if not found:
        raise FitError(f"{netlist} holds no subcircuit {name}")
    return found.group(1).replace("\n+", " ").split()


def band_bits(dco_ports):
    bands = sorted(int(port[4:]) for port in dco_ports if re.fullmatch(r"band\d+", port))
    if not bands or bands != list(range(len(bands))):
        raise FitError(f"the DCO's band ports are not band0 up to bandN: {dco_ports}")
    missing = [port for port in spice.FINE_PORTS if port not in dco_ports]
    if missing:
        raise FitError(f"the DCO lacks the fine ports {missing}: {dco_ports}")
    missing = {"vctl", "en", "out", "vdd", "vss"} - set(dco_ports)
    if missing:
        raise FitError(f"the DCO lacks the ports {sorted(missing)}")
    return len(bands)


def dco_instance(dco_ports, name, nets):
    """An instance line of the DCO with each port on the net that nets names (port name by default)."""
    return f"{name} " + " ".join(nets.get(port, port) for port in dco_ports) + " dco"


# Runs

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        # The decks include header.spice and cells.spice, which signoff itself writes into its run folder
        for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
            if Path(source).resolve() != (self.folder / name).resolve():
                shutil.copyfile(source, self.folder / name)
        self.runs = 0

    def deck(self, name, text=None):
        """Run a committed deck of benches/model, or a generated one, and return its log."""
        if text is None:
            text = (BENCHES / f"{name}.sp").read_text()
        self.runs += 1
        print(f"fit: running {name}", flush=True)
        try:
            log = spice.run(text, self.folder, name, minutes=20)
            spice.measures(log)
        except spice.SimulationError as error:
            raise FitError(f"{name}: {error}") from None
        return log


def _lines(log, tag, fields):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != fields + 1:
                raise FitError(f"unreadable line: {line!r}")
            rows.append(words[1:])
    if not rows:
        raise FitError(f"the log holds no {tag} lines")
    return rows


def _value(log, name):
    found = spice.measures(log)
    if name not in found or not math.isfinite(found[name]):
        raise FitError(f"the log holds no value of {name}")
    return found[name]


# Pump, bias and loop filter

def pump_control(codes, slope_codes=SLOPE_CODES, idle=True):
    """Control section of the pump_dc deck: the idle current once, then each code forced up and then down.

    Every operating point of this deck needs gmin stepping (about 1100 iterations), while a DC sweep of the held
    vctl moves from one point to the next in a few. So the idle current, which no code moves, is swept once
    across vcm -+80 mV, each code of slope_codes is swept in each direction, and the other codes take one
    operating point each.
    """
    lines = [".control", "op", "let vcm_v = v(vcm)", 'echo "vcm_v = $&vcm_v"', "let vbn_v = v(vbn)", 'echo "vbn_v = $&vbn_v"',
             'set supply = "$&vdd_cp"', f"let low = vcm_v - {SLOPE_MV}e-3", f"let high = vcm_v + {SLOPE_MV}e-3",
             'set vcm_v = "$&vcm_v"', 'set low = "$&low"', 'set high = "$&high"', "alter vhold dc = $vcm_v"]

    def sweep(tag):
        found = [f"dc vhold $low $high {SLOPE_MV}e-3", "let current = i(vhold)", "let count = length(current)",
                 'echo "pump_sweep $&count"', "alter vhold dc = $vcm_v"]
        for index, offset in enumerate((-SLOPE_MV, 0, SLOPE_MV)):
            found += [f"let value = current[{index}]", f'echo "{tag.format(offset=offset)} $&value"']
        return found

    # Idle across the compliance
    if idle:
        lines += sweep("pump_idle {offset}")

    # Each code, forced up and then down
    state = [0] * 6
    for code in sorted(set(codes) | set(slope_codes)):
        for bit in range(6):
            level = code >> bit & 1
            if level != state[bit]:
                lines.append(f"alter vicp{bit} dc = {'$supply' if level else 0}")
                state[bit] = level
        for force, mode in (("vforce_up", "up"), ("vforce_dn", "dn")):
            lines.append(f"alter {force} dc = $supply")
            if code in slope_codes:
                lines += sweep(f"pump {code} {{offset}} {mode}")
            else:
                lines += ["op", "let value = i(vhold)", f'echo "pump {code} 0 {mode} $&value"']
            lines.append(f"alter {force} dc = 0")
    return "\n".join(lines + [".endc"]) + "\n"


def pump_deck(codes, slope_codes=SLOPE_CODES, idle=True):
    """benches/model/pump_dc.sp with the control section that sweeps the codes."""
    circuit = (BENCHES / "pump_dc.sp").read_text()
    if not circuit.rstrip().endswith(".end"):
        raise FitError("benches/model/pump_dc.sp does not end in .end")
    return circuit.rstrip()[:-len(".end")] + pump_control(codes, slope_codes, idle) + "\n.end\n"


def fit_pump(log):
    """Up and down currents against code, and their change with vctl, from the pump_dc lines."""
    sweeps = [words[1] for words in (line.split() for line in log.splitlines()) if words and words[0] == "pump_sweep"]
    if any(count != "3" for count in sweeps):
        raise FitError(f"a sweep of the held vctl did not reach all its points: {sweeps}")
    idle = {}
    for offset, current in _lines(log, "pump_idle", 2):
        try:
            idle[int(offset)] = float(current)
        except ValueError:
            raise FitError(f"unreadable idle line: {offset} {current}") from None
    readings = {}
    for code, offset, mode, current in _lines(log, "pump", 4):
        try:
            readings[(int(code), int(offset), mode)] = float(current)
        except ValueError:
            raise FitError(f"unreadable pump line: {code} {offset} {mode} {current}") from None

    def currents(code, offset):
        try:
            rest, up, down = idle[offset], readings[(code, offset, "up")], readings[(code, offset, "dn")]
        except KeyError:
            raise FitError(f"the pump bench lacks code {code} at {offset} mV") from None
        # ngspice's source current is positive into the source: up sinks, so it pulls the reading down
        return rest - up, down - rest

    codes = sorted({code for code, offset, _ in readings if offset == 0})
    table = [currents(code, 0) for code in codes]
    for code, (up, down) in zip(codes, table):
        if not (0 < up < 1e-3 and 0 < down < 1e-3):
            raise FitError(f"the pump gives no current of the right sign at code {code} (up {up:.3e}, down {down:.3e} A)")
    slope_codes = sorted({code for code, offset, _ in readings if offset != 0})
    slopes = {"up": [], "down": []}
    for code in slope_codes:
        low, high, middle = currents(code, -SLOPE_MV), currents(code, SLOPE_MV), currents(code, 0)
        for index, key in enumerate(("up", "down")):
            slopes[key].append((high[index] - low[index]) / (2 * SLOPE_MV * 1e-3 * middle[index]))
    return {"codes": codes, "up_a": [up for up, _ in table], "down_a": [down for _, down in table],
            "slope_codes": slope_codes, "up_slope_per_v": slopes["up"], "down_slope_per_v": slopes["down"]}


def fit_network(log):
    """R and C2 as the pump's output sees them: R from the admittance at 1 MHz, C from it at 100 MHz."""
    points = []
    for frequency, real, imaginary in _lines(log, "impedance", 3):
        try:
            points.append((float(frequency), complex(float(real), float(imaginary))))
        except ValueError:
            raise FitError(f"unreadable impedance line: {frequency} {real} {imaginary}") from None
    admittance = {frequency: 1 / impedance for frequency, impedance in points if impedance != 0}
    for wanted in (1e6, 1e8):
        if wanted not in admittance:
            raise FitError(f"the admittance at {wanted:.0e} Hz is missing")
    conductance = admittance[1e6].real
    capacitance = admittance[1e8].imag / (2 * math.pi * 1e8)
    if conductance <= 0 or capacitance <= 0:
        raise FitError("the loop filter reads no positive R or C")
    spread = {f"{frequency:.0e}": admittance[frequency].imag / (2 * math.pi * frequency) for frequency in sorted(admittance)}
    return {"resistance_ohm": 1 / conductance, "capacitance_f": capacitance, "capacitance_by_hz": spread}


def fit_sampler(log):
    """Switching skews (div edge less ref edge at the pins) after a lag and after a lead decision."""
    found = {}
    for condition, leading, lagging, offset in _lines(log, "sampler_switch", 4):
        try:
            condition, leading, lagging, offset = map(float, (condition, leading, lagging, offset))
        except ValueError:
            raise FitError("unreadable sampler_switch line") from None
        # The bisection starts at -7.9 and +10.3 ps; a bound that never moved means no switching point
        if leading <= -7.8e-12 or lagging >= 10.2e-12:
            raise FitError(f"the sampler gives no switching point between -7.9 and +10.3 ps (previous decision "
                           f"{'lag' if condition > 0 else 'lead'})")
        found["after_lag_s" if condition > 0 else "after_lead_s"] = (leading + lagging) / 2 + offset
    if set(found) != {"after_lag_s", "after_lead_s"}:
        raise FitError("the sampler bench lacks a previous-decision case")
    return found


# DCO

def dco_deck(dco_ports, steps, vcm, vdd, stop, step):
    """A transient that walks the DCO through steps: (band, fine, vctl offset, start, end) each."""
    bits = band_bits(dco_ports)
    lines = ["DCO codes and vctl steps for the model fit", ".include header.spice", ".include cells.spice",
             ".options method=trap", "Vsup vdd 0 {vdd}", "Vgnd vss 0 0",
             "Ven en_src vss pwl(0 0 20.3p 0 35.6p {vdd})", "Ren en_src en 1k"]

    def wave(levels, edge):
        points = [(0.0, levels[0])]
        for index in range(1, len(steps)):
            if levels[index] != levels[index - 1]:
                moment = steps[index][3]
                points += [(moment, levels[index - 1]), (moment + edge, levels[index])]
        return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"

    for bit in range(bits):
        levels = [vdd * (band >> bit & 1) for band, *_ in steps]
        lines += [f"Vband{bit} band{bit}_src vss {wave(levels, CODE_EDGE)}", f"Rband{bit} band{bit}_src band{bit} 1k"]
    for port in spice.FINE_PORTS:
        levels = [vdd * spice.fine_levels(fine)[port] for _, fine, *_ in steps]
        lines += [f"V{port} {port}_src vss {wave(levels, CODE_EDGE)}", f"R{port} {port}_src {port} 1k"]
    lines += [f"Vctl vctl_src vss {wave([vcm + offset for _, _, offset, *_ in steps], VCTL_EDGE)}", "Rctl vctl_src vctl 100"]
    lines.append(dco_instance(dco_ports, "Xdco", {}))
    lines += ["* the clock buffer with its output gated off, and the prescaler's clock input on clk_fb",
              "Voe oe vss 0", "Xbuf out oe clk_out clk_fb vdd vss outbuf", "Cload clk_out vss 30f",
              "Nfb_p fb_load clk_fb vdd vdd pmos_rvt l=20n nfin=6", "Nfb_n fb_load clk_fb vss vss nmos_rvt l=20n nfin=6",
              "Cw_fb_load fb_load vss {0.15f*wire}",
              "* the load inverter's own fanout; with a bare output it switched in a few ps, and runs at 3 ps",
              "* steps stopped with Timestep too small at ff",
              "Cfb_fanout fb_load vss 1.2f",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.3g} {stop:.6e} 0 {step:.3g}", "wrdata dco_wave.txt v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def schedule(points, period, start=0.15e-9, band_settle=1.5e-9):
    """Start and end of each point's window, and its settling time, for points of (band, fine, offset,
    settle cycles, measured cycles). A band change settles for band_settle at least, because the nodes
    behind the opened band switches drift back through their bleed resistors."""
    steps = []
    moment = start
    last = None
    for band, fine, offset, settle, count in points:
        estimate = period(band, fine)
        wait = estimate * settle
        if last is not None and band != last:
            wait = max(wait, band_settle)
        length = wait + 1.1 * estimate * count
        steps.append((band, fine, offset, moment, moment + length, wait))
        moment += length
        last = band
    return steps


def edge_lines(steps, edges, least=4):
    """(intercept, period, global index of the first edge) of each step, from its edges after settling."""
    lines = []
    for band, fine, offset, begin, end, settle in steps:
        inside = np.nonzero((edges > begin + settle) & (edges < end))[0]
        if inside.size < least:
            raise FitError(f"band {band}, fine {fine}, {offset * 1e3:+.0f} mV: {inside.size} edges in its window")
        slope, intercept = np.polyfit(inside.astype(float), edges[inside], 1)
        lines.append((intercept, slope, int(inside[0])))
    return lines


def read_edges(folder, vdd):
    table = measure.read_table(Path(folder) / "dco_wave.txt", ["time", "v(out)"])
    late = table["time"] > 0.1e-9
    level = (np.max(table["v(out)"][late]) + np.min(table["v(out)"][late])) / 2
    return measure.crossings(table["time"], table["v(out)"], level)


def fit_fine_bank(periods, knot_codes=FINE_KNOTS):
    """Weights and knots of the fine bank from its periods by code: (span, knots, weights of the ten bits).

    Each group's weight is its effect beside the others at mid-scale (fine_context), scaled so that the
    weights add up to one. The knots are the drift of the measured share from the sum of the weights at
    knot_codes and at both ends of the code.
    """
    missing = sorted({0, FINE_TOP, *knot_codes, *(code for group in fine_groups() for code in fine_context(group))} - set(periods))
    if missing:
        raise FitError(f"the fine bank lacks the codes {missing}")
    empty, full = periods[0], periods[FINE_TOP]
    span = empty - full
    if span <= 0:
        raise FitError("the fine bank does not speed the ring up")
    effects = {}
    for group in fine_groups():
        without, with_group = (periods[code] for code in fine_context(group))
        effects[group] = (without - with_group) / span
    if any(not 0 < effect < 1 for effect in effects.values()):
        raise FitError(f"a fine bit moves the period outside its span: {effects}")
    total = sum(effects.values())
    weights = [0.0] * 10
    for group, members in fine_groups().items():
        for bit in members:
            weights[bit] = effects[group] / total * (1 << bit) / group if len(members) > 1 else effects[group] / total
    knots = [[0, 0.0]]
    for code in sorted(knot_codes):
        linear = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        knots.append([code, (empty - periods[code]) / span - linear])
    knots.append([FINE_TOP, 0.0])
    shares = parameter_file.fine_share(np.array([code for code, _ in knots]), weights, knots)
    if np.any(np.diff(shares) <= 0):
        raise FitError(f"the fine bank's codes do not move the period in order: {knots}")
    return span, knots, weights


def linear_value(share, coefficients):
    """Inverse of parameters.bend: the linear code value that switches a share of the span."""
    low, high = -0.5, 1.5
    for _ in range(50):
        middle = (low + high) / 2
        if parameter_file.bend(middle, coefficients) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _bisect(function, low, high, what):
    """The root of a monotonic function between low and high."""
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise FitError(f"no {what} between {low} and {high} fits the band bank")
    for _ in range(40):
        middle = (low + high) / 2
        value = function(middle)
        if (value < 0) == (at_low < 0):
            low, at_low = middle, value
        else:
            high = middle
    return (low + high) / 2


def fit_band_bank(empty, full, singles, mixed):
    """Weights and bend of the band bank, from fine code 0 with no band bit set, with all set, with each bit
    set alone ({band: period}) and with all but the top bit set ((band, period)).
    Returns (span, (q, r), {band: weight}).

    q makes the single bits' linear values add up to exactly one, and r makes the mixed band come out as
    measured.
    """
    span = empty - full
    if span <= 0:
        raise FitError("the band bank does not speed the ring up")
    shares = {band: (empty - period) / span for band, period in singles.items()}
    if any(not 0 < share < 1 for share in shares.values()):
        raise FitError(f"a band bit moves the period outside the band span: {shares}")
    code, period = mixed
    members = [band for band in shares if band & code == band]
    wanted = (empty - period) / span

    def square_for(cube):
        return _bisect(lambda square: sum(linear_value(share, (square, cube)) for share in shares.values()) - 1,
                       -0.9, 0.9, "bend")

    def miss(cube):
        coefficients = (square_for(cube), cube)
        linear = sum(linear_value(shares[band], coefficients) for band in members)
        return parameter_file.bend(linear, coefficients) - wanted

    cube = _bisect(miss, -0.9, 0.9, "third-order bend")
    coefficients = (square_for(cube), cube)
    return span, coefficients, {band: linear_value(share, coefficients) for band, share in shares.items()}


def fine_groups(bits=10):
    """Groups of fine bits: the four low bits together, then each bit, by the code of the group's bits."""
    return {15: (0, 1, 2, 3), **{1 << bit: (bit,) for bit in range(4, bits)}}


def fine_context(group):
    """The two codes whose periods give a fine group's effect at mid-scale: (without it, with it). Each
    group is cleared from 511, and the top bit is set on 511, so every bit is measured beside the others."""
    if group == 512:
        return 511, FINE_TOP
    return 511 & ~group, 511


def fine_codes(knot_codes=FINE_KNOTS):
    """Fine codes measured in the band nearest the target, check codes aside."""
    codes = {0, FINE_TOP, *knot_codes}
    for group in fine_groups():
        codes.update(fine_context(group))
    return sorted(codes)


def fit_dco(bits, shape_band, values, checks, kv, curve, knot_codes=FINE_KNOTS):
    """Parameters of the DCO from measured periods.

    values: {band: {fine: period}} at rest; checks: [(band, fine, period)] held back, or None for a fit that
    holds none back; kv: {band: (rest, down, up)} periods at the Kv offsets; curve: {offset: period} in the
    shape band; knot_codes: the fine codes measured as knots.
    """
    top = (1 << bits) - 1

    # Fine bank, from one band
    periods = values[shape_band]
    _, fine_knots, weights = fit_fine_bank(periods, knot_codes)

    # Band bank, from fine code 0
    zero = {band: fine_periods[0] for band, fine_periods in values.items() if 0 in fine_periods}
    singles = {1 << bit: zero[1 << bit] for bit in range(bits)}
    mixed = (1 << (bits - 1)) - 1
    band_span, band_bend, found = fit_band_bank(zero[0], zero[top], singles, (mixed, zero[mixed]))
    band_weights = [found[1 << bit] for bit in range(bits)]

    # Fine span against the band's period, from the bands measured at both ends
    measured = [{"band": band, "period0_s": periods_[0], "span_s": periods_[0] - periods_[FINE_TOP]}
                for band, periods_ in sorted(values.items()) if 0 in periods_ and FINE_TOP in periods_]
    if len(measured) < 3:
        raise FitError("the span fit needs three bands measured at fine 0 and 1023")
    anchors = [entry["period0_s"] for entry in measured]
    span_fit = np.polyfit(anchors, [entry["span_s"] for entry in measured], min(2, len(measured) - 1))[::-1]
    span_fit = list(span_fit) + [0.0] * (3 - len(span_fit))

    dco = {"band_bits": bits, "period0_s": zero[0], "band_span_s": band_span, "band_weights": band_weights,
           "band_bend": list(band_bend), "span_fit": [float(value) for value in span_fit],
           "measured_bands": measured, "fine_weights": weights, "fine_knots": fine_knots,
           "shape_band": shape_band, "shape_period_s": values[shape_band][0]}

    # Kv/f in three bands, and the curve against vctl in the shape band
    kvf_periods, kvf_values = [], []
    for band in sorted(kv, key=lambda key: values[key][0]):
        rest, down, up = kv[band]
        kvf_periods.append(values[band][0])
        kvf_values.append((1 / down - 1 / up) / ((KV_OFFSETS[1] - KV_OFFSETS[0]) / rest))
    offsets = sorted(curve)
    dco |= {"kvf_periods_s": kvf_periods, "kvf_per_v": kvf_values, "vctl_offsets_v": offsets,
            "vctl_shares": [curve[0.0] / curve[offset] - 1 for offset in offsets]}

    # Check the fit against the points it did not use
    if checks is None:
        return dco
    misses = []
    for band, fine, period in checks:
        anchor, span = parameter_file.band_values(dco, band)
        predicted = anchor - span * float(parameter_file.fine_share(fine, weights, fine_knots))
        misses.append({"band": band, "fine": fine, "frequency_miss_pct": (period / predicted - 1) * 100})
    dco["check"] = {"points": misses, "worst_pct": worst_miss(misses)}
    return dco


def worst_miss(misses):
    """Largest frequency miss of the check points, either sign, in %."""
    if not misses:
        raise FitError("the DCO fit has no check point")
    return max(abs(miss["frequency_miss_pct"]) for miss in misses)


def band_plan(bits, whole=True):
    """Points of the first DCO run, a band at a time: (band, fine, offset, settle cycles, measured cycles).

    Every band bit alone, all but the top one together, and all together at fine 0, and both ends of the fine
    code in the bottom, middle and top bands. With whole, also Kv/f in the bottom and top bands, and two more
    bands held back to check the band fit.
    """
    top, middle = (1 << bits) - 1, 1 << (bits - 1)
    singles = [1 << bit for bit in range(bits)]
    spare = [band for band in (middle + 1, middle + middle // 2 + 1) if band not in singles + [0, top]] if whole else []
    points = []
    # A reading after a band change depends on the ring's phase at the change by up to 100 ppm, so a walk
    # that starts its band changes at other times gives other band fits; this walk keeps its windows
    for band in sorted(set([0, top, middle - 1] + singles + spare)):
        if band in spare:
            points.append((band, 512, 0.0, 2, 6))
            continue
        points.append((band, 0, 0.0, 2, 6))
        if band in (0, middle, top):
            points.append((band, FINE_TOP, 0.0, 2, 6))
        if whole and band in (0, top):
            points += [(band, 512, offset, 2, 6) for offset in (0.0,) + KV_OFFSETS]
    return points, spare


def operating_plan(band, codes=None):
    """Points of the second DCO run, in the band nearest the target: the fine bank (fine_codes and the check
    codes unless codes are given), vctl steps there and back for the header, and the ring's curve over the
    pump's compliance."""
    points = [(band, 0, 0.0, 2, 6), (band, FINE_TOP, 0.0, 2, 6)]
    # Walk the codes upwards, so that 512 follows 511 by one code. After a jump of hundreds of codes the
    # period still drifted by 3 LSB over the six cycles that follow, which reversed the 511 to 512 step.
    codes = sorted(set(fine_codes()) | set(SHAPE_CHECKS) if codes is None else set(codes))
    for code in codes:
        if code in (0, FINE_TOP):
            continue
        # Four measured cycles come within 0.1 LSB of six, except on the first code after the jump down
        # from 1023, which keeps six
        if code - 1 in codes:
            points.append((band, code, 0.0, 2, 4))
        else:
            points.append((band, code, 0.0, 6, 6 if code == codes[1] else 4))
    points += [(band, 512, offset, 2, 6) for offset in HEADER_OFFSETS]
    points += [(band, 512, offset, 2, 6) for offset in CURVE_OFFSETS]
    return points


def operating_codes(estimate):
    """Fine codes that the operating fit measures: both ends, the codes of the fine weights with 512, and the
    knots of every unit boundary from one unit below a rough estimate of the target code to three above.
    Returns (codes, the knots among them, the knots of those boundaries).

    The estimate, from the band run's straight-line fine span, fell 50 to 73 codes below the fitted target
    at tt, ss and ff, hence the wider reach above it.
    """
    unit = int(estimate) // 64
    knots = {code for code in FINE_KNOTS if unit - 1 <= (code + 1) // 64 <= unit + 3}
    codes = set(fine_codes(knots)) | {512}
    return sorted(codes), sorted(code for code in codes if code in FINE_KNOTS), sorted(knots)


def header_delay(steps, lines, band):
    """Delay from a vctl step at the source to the ring's change of frequency, from the crossing of the
    edge-time lines fitted before and after each step. The crossing level sits at a fixed voltage while the
    ring's swing follows vctl, which shifts the edges by a step of its own sign, so each step down is
    averaged with the step back up."""
    delays = []
    for index in range(1, len(steps)):
        before, after = steps[index - 1], steps[index]
        if after[0] != band or before[:2] != after[:2] or (before[2], after[2]) not in PAIRS:
            continue
        (a1, p1, _), (a2, p2, _) = lines[index - 1], lines[index]
        crossing = (a2 - a1) / (p1 - p2)
        delays.append(a1 + p1 * crossing - (after[3] + VCTL_EDGE / 2))
    if len(delays) != len(PAIRS):
        raise FitError("the run lacks a vctl step that the header's delay needs")
    return float(np.mean(delays)), delays


def measure_dco(runner, dco_ports, vcm, vdd, step, target_hz, whole=True):
    """The DCO's parameters, the header's delay and its four readings. Without whole, the fit leaves out the
    Kv/f of the bottom and top bands, the check points and the fine bank's knots away from the target."""
    bits = band_bits(dco_ports)
    top = (1 << bits) - 1

    # Scout the slowest and fastest codes, to size the windows of the band run
    scout = [(0, 0, 0.0, 2, 4), (top, FINE_TOP, 0.0, 2, 6), (top, 0, 0.0, 2, 6)]
    guesses = {(0, 0): 0.8e-9, (top, FINE_TOP): 0.25e-9, (top, 0): 0.3e-9}
    steps = schedule(scout, lambda band, fine: guesses[(band, fine)], band_settle=0)
    runner.deck("dco_scout", dco_deck(dco_ports, steps, vcm, vdd, steps[-1][4], step))
    lines = edge_lines(steps, read_edges(runner.folder, vdd), least=3)
    slow, fast, fast0 = (slope for _, slope, _ in lines)

    def estimate(band, fine):
        return slow * (fast0 / slow) ** (band / top) * (fast / fast0) ** (fine / FINE_TOP)

    # Walk the bands, then fit the band bank to find the band nearest the target
    points, spare = band_plan(bits, whole)
    table, steps_bands, lines_bands = _walk(runner, "dco_bands", dco_ports, points, estimate, vcm, vdd, step)
    zero = {row["band"]: row["period_s"] for row in table if row["fine"] == 0}
    full = {row["band"]: row["period_s"] for row in table if row["fine"] == FINE_TOP}
    mixed = (1 << (bits - 1)) - 1
    band_span, band_bend, found = fit_band_bank(zero[0], zero[top], {1 << bit: zero[1 << bit] for bit in range(bits)},
                                                (mixed, zero[mixed]))
    spans = np.polyfit([zero[band] for band in sorted(full)], [zero[band] - full[band] for band in sorted(full)], 2)

    def rough(band, fine):
        linear = sum(found[1 << bit] for bit in range(bits) if band >> bit & 1)
        anchor = zero[0] - band_span * parameter_file.bend(linear, band_bend)
        return anchor - np.polyval(spans, anchor) * fine / FINE_TOP

    # Walk the fine bank and vctl in the band nearest the target
    shape_band = min(range(top + 1), key=lambda band: abs(rough(band, 512) - 1 / target_hz))
    if whole:
        codes, knot_codes = None, FINE_KNOTS
    else:
        estimate = (rough(shape_band, 0) - 1 / target_hz) / (rough(shape_band, 0) - rough(shape_band, FINE_TOP)) * FINE_TOP
        codes, knot_codes, window = operating_codes(estimate)
    more, steps_shape, lines_shape = _walk(runner, "dco_operating", dco_ports, operating_plan(shape_band, codes), rough,
                                           vcm, vdd, step)

    # Take the operating band from its own walk alone. The two walks differ by up to 0.07% in one band at
    # ss, which mixed into one fit reversed the 511 to 512 carry and moved Kv/f by several per cent.
    table = [row for row in table if row["band"] != shape_band] + more
    (runner.folder / "dco_points.json").write_text(json.dumps(table, indent=1) + "\n")

    values, checks, kv, curve = sort_points(table, bits, shape_band, spare)
    dco = fit_dco(bits, shape_band, values, checks if whole else None, kv, curve, knot_codes)
    tau, delays = header_delay(steps_shape, lines_shape, shape_band)
    if not whole:
        check_window(dco, shape_band, target_hz, window)
    return dco, tau, delays


def check_window(dco, band, target_hz, window, margin=16):
    """An operating fit follows the fine bank only between the knots of its window, so the target code and
    the codes that a run from it visits must lie there."""
    found = blocks.target_fine({"reference_hz": REFERENCE_HZ, "dco": dco}, band, target_hz)
    if found is None or not min(window) + margin <= found <= max(window) - margin:
        raise FitError(f"the target code {found} lies outside the operating fit's knots {window[0]} to {window[-1]}")


def sort_points(table, bits, shape_band, spare):
    """The DCO's measured periods by use: (values, checks, kv, curve), as fit_dco takes them."""
    top = (1 << bits) - 1
    values, checks, kv, curve = {}, [], {}, {}
    for row in table:
        band, fine, offset, period = row["band"], row["fine"], row["vctl_offset_v"], row["period_s"]
        if offset == 0 and fine == 512 and band in (0, top, shape_band):
            kv.setdefault(band, [period, None, None])
            values.setdefault(band, {}).setdefault(512, period)
            if band == shape_band:
                curve.setdefault(0.0, period)
        elif offset == 0 and ((band in spare and fine == 512) or (band == shape_band and fine in SHAPE_CHECKS)):
            checks.append((band, fine, period))
        elif offset == 0:
            values.setdefault(band, {})[fine] = period
        if offset in KV_OFFSETS and band in kv and kv[band][1 if offset < 0 else 2] is None:
            kv[band][1 if offset < 0 else 2] = period
        if band == shape_band and offset in CURVE_OFFSETS + KV_OFFSETS:
            curve.setdefault(offset, period)
    return values, checks, kv, curve


def _walk(runner, name, dco_ports, points, estimate, vcm, vdd, step):
    """One transient through the points: (table of periods, steps, edge-time lines)."""
    steps = schedule(points, estimate)
    runner.deck(name, dco_deck(dco_ports, steps, vcm, vdd, steps[-1][4], step))
    lines = edge_lines(steps, read_edges(runner.folder, vdd))
    table = [{"band": band, "fine": fine, "vctl_offset_v": offset, "period_s": period}
             for (band, fine, offset, *_), (_, period, _) in zip(steps, lines)]
    return table, steps, lines


# Whole fit

def fit(header, netlist, folder, corner, step=2e-12, target_hz=5e9, gain=None):
    """Measure the blocks at one corner and return the model's parameters (also written to parameters.json).

    The fine bank, the header and the ring's curve against vctl are measured in the band nearest target_hz,
    where the model is exact to the measurement; other bands come from the band fit. With gain, the fit is the
    operating fit of one run at target_hz: the band bank for the choice of band, the fine bank around the
    target, Kv/f in that band alone, and the pump at the codes around the one whose G comes nearest gain.
    """
    runner = Runner(folder, header, netlist)
    dco_ports = ports(netlist, "dco")
    bits = band_bits(dco_ports)
    tied = {port: ("vss" if port.startswith("band") or port == "en" else port) for port in dco_ports}
    tied |= {port: "vdd" if level else "vss" for port, level in spice.fine_levels(512).items()}
    tied[f"band{bits - 1}"] = "vdd"
    (runner.folder / "dco_tied.spice").write_text(
        "* DCO with mid-scale codes and the ring stopped, as the load of vctl\n"
        ".subckt dco_tied vctl vdd vss\n" + dco_instance(dco_ports, "Xdco", tied) + "\n.ends dco_tied\n")
    vdd = corner["vdd"]

    # Bias, loop filter and sampler
    log = runner.deck("bias_start")
    bias = {"vcm_v": _value(log, "bias_vcm_v"), "settle_s": _value(log, "bias_settle_ns") * 1e-9}
    network = fit_network(runner.deck("network_ac"))
    sampler = fit_sampler(runner.deck("sampler"))

    # Ring
    dco, tau, delays = measure_dco(runner, dco_ports, bias["vcm_v"], vdd, step, target_hz, whole=gain is None)
    network |= {"header_tau_s": max(0.0, tau), "header_delays_s": delays}

    # Pump
    if gain is None:
        pump = fit_pump(runner.deck("pump_dc", pump_deck(PUMP_CODES)))
    else:
        pump = operating_pump(runner, {"reference_hz": REFERENCE_HZ, "network": network, "dco": dco}, target_hz, gain)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameters = {"reference_hz": REFERENCE_HZ, "corner": corner, "step_s": step, "runs": runner.runs,
                  "cpu_s": used.ru_utime + used.ru_stime, "bias": bias, "pump": pump, "network": network,
                  "dco": dco, "sampler": sampler}
    parameter_file.save(parameters, runner.folder / "parameters.json")
    return parameters


def operating_pump(runner, partial, target_hz, gain):
    """The pump at the slope codes and at the codes of PUMP_CODES around the one whose G comes nearest gain.

    Between two measured codes the model interpolates, so where the codes on both sides of the chosen one and
    of its two neighbours are measured, the chosen code and its current come out as a sweep of every code
    would give them.
    """
    band, _ = blocks.target_codes(partial, round(target_hz / partial["reference_hz"]))
    wanted = gain / (partial["network"]["resistance_ohm"] * blocks.kvf(partial, band))

    # Slope codes first, then the codes around the current that gives G
    log = runner.deck("pump_dc", pump_deck((), SLOPE_CODES))
    pump = fit_pump(log)
    middle = [(up + down) / 2 for up, down in zip(pump["up_a"], pump["down_a"])]
    guess = float(np.interp(wanted, [0.0, *middle], [0, *pump["codes"]]))
    around = [code for code in PUMP_CODES if code <= guess][-2:] + [code for code in PUMP_CODES if code >= guess][:2]
    for attempt in range(3):
        missing = sorted(set(around) - set(pump["codes"]))
        if missing:
            log += "\n" + runner.deck(f"pump_dc_{attempt + 1}", pump_deck(missing, (), idle=False))
            pump = fit_pump(log)
        code = blocks.pump_code_for(dict(partial, pump=pump), band, gain)
        below = [value for value in PUMP_CODES if value <= max(1, code - 1)][-1:]
        above = [value for value in PUMP_CODES if value >= min(63, code + 1)][:1]
        around = below + [value for value in PUMP_CODES if below[0] <= value <= above[0]] + above
        if set(around) <= set(pump["codes"]):
            return pump
    raise FitError(f"the pump codes around code {code} were not all measured: {pump['codes']}")


def main():
    parser = argparse.ArgumentParser(description="Fit the loop model to block benches at one corner")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--step", type=float, default=2e-12, help="largest time step of the DCO runs, in s")
    parser.add_argument("--out", help="folder of the runs and of parameters.json")
    arguments = parser.parse_args()

    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner["name"])
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = folder / "corner_header.spice"
        header.write_text(spice.header(corner))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("fit: SIGNOFF_NETLIST is not set; run through signoff or name a netlist of the cells")
    parameters = fit(header, netlist, folder, corner, arguments.step)
    print(json.dumps({key: parameters[key] for key in ("bias", "network", "sampler")}, indent=1))


if __name__ == "__main__":
    main()
