# Impulse sensitivity of the ring from charge kicks

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import fit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

# Ring nodes of the DCO that take kicks; out is a port, the others are inside the subcircuit
NODES = ("a", "out", "c", "vring")
# Phases of the cycle, each kicked once on every node and taken as a bias point for the device noise. Ten
# bias points give the ring's noise within 2% of twenty.
PHASES = 10
# Each kick's phase shift has settled 0.75 of a period after it, which leaves a quarter period with a
# crossing of some node before the next kick one period later. The nodes are kicked in turn at one phase,
# and each group of kicks starts a tenth of a period later in the cycle than the one before.
SETTLE = 0.75
# Warm-up before the kicks, and the fit of the crossings starts at 0.8 of it. The 32-band ring at ss and
# 125 C is still 0.5 ps a period off its final period 1 ns after it starts.
WARM_UP = 3e-9
FIT_FROM = 0.8
# Time constants of the warm-up's drift. The nodes behind open band switches drain through their bleed
# resistors for a few ns (slowest at ss), which a polynomial over the run cannot follow.
DECAYS = (0.3e-9, 0.6e-9, 1.2e-9)
STEPS_PER_PERIOD = 200
# Kick charge per fin driving out. A kick that shifts the ring by 0.1 to 1.5% of a period is linear within a
# few percent, and the fit's residual must stay far below its shift.
CHARGE_PER_FIN = 3e-18
SHIFT_RANGE = (0.001, 0.015)
# The crossings' fit residual, against the largest shift, above which the kicks are not resolved
RESIDUAL_SHARE = 0.05
# Kept off whole multiples of the time step, so that no breakpoint lands within rounding of a step
EDGE_OFFSET = 0.0371e-12


class IsfError(RuntimeError):
    pass


# Netlist

def subckt_lines(netlist, name):
    """Element lines of a subcircuit, continuations joined and comments dropped."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", text)
    if not found:
        raise IsfError(f"{netlist} holds no subcircuit {name}")
    lines = []
    for line in found.group(1).splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def fins_on(netlist, node):
    """Fins of the DCO's transistors whose drain is node."""
    total = 0
    for line in subckt_lines(netlist, "dco"):
        words = line.split()
        if words[0][0].lower() == "n" and len(words) > 5 and words[1] == node:
            found = re.search(r"\bnfin\s*=\s*(\d+)", line)
            total += int(found.group(1)) if found else 1
    return total


def node_path(node):
    return node if node == "out" else f"xdco.{node}"


def check_nodes(netlist):
    """The kicked nodes must exist inside the DCO, so that a renamed node fails here and not as a silent float."""
    text = " ".join(subckt_lines(netlist, "dco"))
    words = set(text.split())
    missing = [node for node in NODES if node not in words]
    if missing:
        raise IsfError(f"the DCO has no node {', '.join(missing)}, which the kicks need")


# Deck

def schedule(period, phases=PHASES, nodes=NODES, start=WARM_UP):
    """Kick start times after the warm-up and two more periods, in groups that kick every node at one phase a
    period apart: [(node, time)]."""
    return [(node, start + (2 + group * (len(nodes) + 1 / phases) + index) * period + EDGE_OFFSET)
            for group in range(phases) for index, node in enumerate(nodes)]


def group_phases(phases, size=len(NODES)):
    """Mean phase of each group of kicks, taken on the circle so that a group across the rising edge of out
    averages near 0 or 1."""
    phases = np.asarray(phases, dtype=float)
    if phases.size % size:
        raise IsfError(f"{phases.size} kick phases do not make groups of {size}")
    means = []
    for group in phases.reshape(-1, size):
        offsets = (group - group[0] + 0.5) % 1.0 - 0.5
        means.append((group[0] + offsets.mean()) % 1.0)
    return np.array(means)


def kick_width(step):
    return 4 * step + EDGE_OFFSET


def deck(dco_ports, band, fine, vcm, vdd, kicks, charge, step, stop):
    """One transient of the DCO at fixed codes, loaded as in the loop, with triangular charge kicks."""
    bits = fit.band_bits(dco_ports)
    width = kick_width(step)
    # A 10 GOhm shunt on every node, because the operating point failed at ff with doubled wire (the
    # varactors' inner nodes float); it leaks 70 pA at most
    lines = ["Ring kicks for the impulse sensitivity", ".include header.spice", ".include cells.spice",
             ".options method=trap rshunt=1e10", "Vsup vdd 0 {vdd}", "Vdco vdd_dco 0 {vdd}", "Vgnd vss 0 0",
             "Ven en_src vss pwl(0 0 20.3p 0 35.6p {vdd})", "Ren en_src en 1k"]
    for bit in range(bits):
        lines += [f"Vband{bit} band{bit}_src vss {vdd * (band >> bit & 1):.6g}", f"Rband{bit} band{bit}_src band{bit} 1k"]
    for port, level in fit.spice.fine_levels(fine).items():
        lines += [f"V{port} {port}_src vss {vdd * level:.6g}", f"R{port} {port}_src {port} 1k"]
    lines += [f"Vctl vctl_src vss {vcm:.6g}", "Rctl vctl_src vctl 100", fit.dco_instance(dco_ports, "Xdco", {"vdd": "vdd_dco"})]

    # The output buffer's first stage, and its two inverters as a capacitor of their mean gate charge. The
    # whole buffer costs 60% more CPU and differs only behind that stage.
    lines += ["Nloadp load out vdd vdd pmos_rvt l=20n nfin=2", "Nloadn load out vss vss nmos_lvt l=20n nfin=4",
              "Cwload load vss {0.15f*wire}", "Cfanout load vss 1.2f"]

    for index, node in enumerate(dict.fromkeys(node for node, _ in kicks)):
        points = [(0.0, 0.0)]
        for _, time in (kick for kick in kicks if kick[0] == node):
            points += [(time, 0.0), (time + width / 2, 2 * charge / width), (time + width, 0.0)]
        lines.append(f"Ikick{index} 0 {node_path(node)} pwl(" + " ".join(f"{t:.9e} {v:.6e}" for t, v in points) + ")")

    probes = " ".join(f"v({node_path(node)})" for node in NODES)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.6g} {stop:.9e} 0 {step:.6g}",
              f"wrdata ring_kicks.txt {probes} i(vdco)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Analysis

def crossings(time, values, level, band):
    """Rising and falling crossings of level, each counted once the waveform has passed level +- band, so that a
    kick near mid-swing on a slow edge does not add a crossing: (rising times, falling times)."""
    found = {"rise": [], "fall": []}
    above = values[0] > level
    for index in range(1, len(values)):
        if not above and values[index] > level + band:
            edge, above = "rise", True
        elif above and values[index] < level - band:
            edge, above = "fall", False
        else:
            continue
        # The last crossing of level before the band was passed
        last = index
        while last > 0 and (values[last - 1] > level) == (edge == "rise"):
            last -= 1
        if last == 0:
            continue
        share = (level - values[last - 1]) / (values[last] - values[last - 1])
        found[edge].append(time[last - 1] + share * (time[last] - time[last - 1]))
    return np.array(found["rise"]), np.array(found["fall"])


def crossings_by_type(table, after):
    """Rising and falling mid-swing crossings of a, out and c after a time: {(node, edge): times}."""
    found = {}
    late = table["time"] > after
    for node in ("a", "out", "c"):
        values = table[f"v({node_path(node)})"]
        high, low = values[late].max(), values[late].min()
        rising, falling = crossings(table["time"], values, (high + low) / 2, 0.2 * (high - low))
        found[(node, "rise")] = rising[rising > after]
        found[(node, "fall")] = falling[falling > after]
    return found


def drift_terms(time, first, span, decays=DECAYS):
    """Smooth drift of the ring's phase: x^2 and x^3 over the run, and the decays of its warm-up."""
    x = (time - first) / span
    return [x ** 2, x ** 3, *(math.exp(-(time - first) / decay) for decay in decays)]


def kick_shifts(crossings, kicks, width, period, settle=SETTLE, end=None, decays=DECAYS):
    """Shift of the ring's edges that each kick leaves, by one least-squares fit of every settled crossing.

    Each crossing type (node and edge) has its own offset, all share the period and a smooth drift (drift_terms),
    and each kick adds its shift to every crossing more than settle periods after its start. Crossings inside
    that window, or within 2% of a period before a kick, and those of the last period, are left out.
    Returns (shifts in s, kick phases in cycles after the rising edge of out, the fit's period, residual rms).
    """
    starts = np.array([time for _, time in kicks])
    types = list(crossings)
    first = min(times[0] for times in crossings.values())
    last = max(times[-1] for times in crossings.values()) if end is None else end
    span = last - first
    smooth = len(drift_terms(first, first, span, decays))
    base = len(types) + 1 + smooth
    rows, targets = [], []
    for index, key in enumerate(types):
        for count, time in enumerate(crossings[key]):
            since = time - starts
            if np.any((since > -0.02 * period) & (since < settle * period)) or time > last - period:
                continue
            row = np.zeros(base + len(starts))
            row[index] = 1.0
            row[len(types)] = count
            row[len(types) + 1:base] = drift_terms(time, first, span, decays)
            row[base:] = since >= settle * period
            rows.append(row)
            targets.append(time - first)
    rows, targets = np.array(rows), np.array(targets)
    if rows.shape[0] < rows.shape[1] + 10:
        raise IsfError(f"{rows.shape[0]} settled crossings cannot give {len(starts)} kick shifts")
    crossed = rows[:, base:]
    after = crossed.sum(axis=0)
    if after[0] == crossed.shape[0] or after[-1] == 0 or np.any(np.diff(after) == 0):
        raise IsfError("a kick has no settled crossing between it and the next one")
    scale = np.abs(rows).max(axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(rows / scale, targets, rcond=None)
    solution /= scale
    residual = targets - rows @ solution
    fitted_period = solution[len(types)]
    shifts = solution[base:]

    # Phase of each kick's centre after the rising edge of out, as the fit places that edge
    offset = solution[types.index(("out", "rise"))]
    phases = []
    for index, start in enumerate(starts):
        centre = start + width / 2
        moved = float(np.dot(solution[len(types) + 1:base], drift_terms(centre, first, span, decays))) + shifts[:index].sum()
        phases.append(((centre - first - offset - moved) / fitted_period) % 1.0)
    return shifts, np.array(phases), fitted_period, float(np.sqrt(np.mean(residual ** 2)))


def sensitivities(kicks, shifts, phases, period, charge):
    """ISF of each node in rad/C (phase advance per charge into the node): {node: (phases, values)}, by phase."""
    found = {}
    for node in dict.fromkeys(node for node, _ in kicks):
        chosen = [index for index, kick in enumerate(kicks) if kick[0] == node]
        order = sorted(chosen, key=lambda index: phases[index])
        found[node] = (np.array([phases[index] for index in order]),
                       np.array([-2 * math.pi * shifts[index] / (period * charge) for index in order]))
    return found


def periodic(phases, values, at):
    """Linear interpolation of samples over one cycle, wrapping at both ends."""
    phases, values = np.asarray(phases), np.asarray(values)
    extended = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.asarray(at) % 1.0, extended, np.tile(values, 3))


def bias_points(table, rising_out, before, period, phases):
    """Node voltages at the given phases of one undisturbed cycle that ends before the first kick:
    [(phase, {node: volts})]."""
    edges = rising_out[rising_out < before - period]
    if edges.size < 1:
        raise IsfError("no whole cycle of the ring precedes the first kick")
    start = edges[-1]
    points = []
    for phase in phases:
        moment = start + phase * period
        points.append((phase, {node: float(np.interp(moment, table["time"], table[f"v({node_path(node)})"]))
                               for node in NODES}))
    return points


def analyse(table, kicks, step, period_guess, charge, vdd):
    """Sensitivities, bias points and figures from the waveforms of a kicked run. The bias points lie at the
    phases of the groups of kicks, where every node's ISF was sampled."""
    crossings = crossings_by_type(table, WARM_UP * FIT_FROM)
    stop = table["time"][-1]
    shifts, kick_phases, period, residual = kick_shifts(crossings, kicks, kick_width(step), period_guess, end=stop)

    # Ring current over whole cycles before the first kick, from the DCO's own supply
    rising = crossings[("out", "rise")]
    whole = rising[(rising > WARM_UP * FIT_FROM) & (rising < kicks[0][1])]
    inside = (table["time"] >= whole[0]) & (table["time"] <= whole[-1])
    current = -np.trapezoid(table["i(vdco)"][inside], table["time"][inside]) / (whole[-1] - whole[0])
    if not current > 0:
        raise IsfError("the DCO's supply reads no current into the ring")

    return {"isf": sensitivities(kicks, shifts, kick_phases, period, charge),
            "points": bias_points(table, rising, kicks[0][1], period, group_phases(kick_phases)),
            "period_s": float(period), "charge_c": charge, "residual_s": residual,
            "largest_shift": float(np.max(np.abs(shifts))) / period, "power_w": float(current * vdd)}


def read(folder):
    return measure.read_table(Path(folder) / "ring_kicks.txt",
                              ["time", *(f"v({node_path(node)})" for node in NODES), "i(vdco)"])


def kick(runner, netlist, dco_ports, band, fine, vcm, vdd, period_guess, name, charge=None, phases=PHASES):
    """Kick the ring at one operating point and return its sensitivities, bias points and figures."""
    check_nodes(netlist)
    step = period_guess / STEPS_PER_PERIOD
    kicks = schedule(period_guess, phases)
    stop = kicks[-1][1] + 2.5 * period_guess
    charge = charge or CHARGE_PER_FIN * max(1, fins_on(netlist, "out"))
    for attempt in range(2):
        runner.deck(name, deck(dco_ports, band, fine, vcm, vdd, kicks, charge, step, stop))
        found = analyse(read(runner.folder), kicks, step, period_guess, charge, vdd)
        largest = found["largest_shift"] * found["period_s"]
        if found["residual_s"] > RESIDUAL_SHARE * largest:
            raise IsfError(f"the crossings miss their fit by {found['residual_s'] * 1e15:.1f} fs rms, over "
                           f"{RESIDUAL_SHARE:.0%} of the largest kick shift ({largest * 1e15:.0f} fs)")
        if SHIFT_RANGE[0] <= found["largest_shift"] <= SHIFT_RANGE[1]:
            return found | {"kicks": kicks, "step_s": step}
        scale = 0.008 / found["largest_shift"]
        if attempt or not 0.2 <= scale <= 5:
            raise IsfError(f"the largest kick shift is {found['largest_shift']:.2%} of a period with a kick of "
                           f"{charge * 1e15:.3f} fC, outside {SHIFT_RANGE[0]:.1%} to {SHIFT_RANGE[1]:.1%}")
        # Rescale the kick once, so that the largest shift lands at 0.8% of a period
        charge *= scale
