# Carry glitch bench of the DCO

import argparse
import dataclasses
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
REFERENCE = 4e-9
TARGET_HZ = osc.TARGET_HZ
PLAIN = (500, 501)
# The binary bits' major carries and every unit boundary
CARRIES = [(15, 16), (31, 32), *((64 * unit - 1, 64 * unit) for unit in range(1, spice.FINE_UNITS + 1))]

# Settled window after each step, and the time a code move of more than one step is given to settle
WINDOW = 1.2e-9
MOVE = 2e-9
# A measured one-code step is given 2.4 ns before its window. The glitch reads the settled line at the end
# of the reference cycle, so the window need not wait for that edge, only for the ring to settle. A change
# that takes effect up to 2.4 ns late, 0.6 LSB, still reads true, and at tt and ss windows 1.5 to 3 ns after
# a step read the glitch of the window 4 ns after it within the scatter of the line fits (carry note).
SETTLE = 2.4e-9
# The ring starts with the coarse bank's open switch nodes still settling through their bleed resistors,
# about 0.6 ns at ss
START = 5e-9
CYCLE_STEPS = 50
# The ideal code edges before the kit inverters, as fast as the loop bench's bridges
EDGE = 15.3e-12
# The low code of each pair must run at the same frequency before the step up and after the step back, within
# this share of the step, or the window after the move held a ring that had not settled
RETURN_LIMIT = 0.5
# A one-code step below this share of the frequency means a code port that never reached the ring
STEP_LEAST = 1e-5


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class State:
    name: str
    code: int
    # True when the state begins with a one-code step that is measured
    measured: bool
    settle: float


def walk(pairs=(PLAIN, *CARRIES), start=START):
    """The fine codes that one run holds, in order: each pair stepped up by one code and back.

    The pairs are taken in order of code, so that the move between them switches one unit or a few binary bits.
    """
    states = []
    for low, high in sorted(pairs):
        if states:
            states.append(State(f"move_{low}", low, False, MOVE))
        else:
            states.append(State(f"start_{low}", low, False, start))
        states.append(State(f"{low}_to_{high}", high, True, SETTLE))
        states.append(State(f"{high}_to_{low}", low, True, SETTLE))
    return states


def schedule(states, step, window=WINDOW):
    """(start, window start, end) of every state. Lengths sit off whole multiples of the time step, so that
    no code edge lands within rounding of a time point."""
    times, start = [], 0.0
    for state in states:
        length = (math.ceil((state.settle + window) / step) + 0.2137) * step
        times.append((start, start + state.settle, start + length))
        start += length
    return times


def choose_band(speed, target=TARGET_HZ):
    """The band whose range in osc's period model holds the target nearest its middle on a log scale."""
    best = None
    for band in range(osc.BANDS):
        low, high = 1 / speed.period(band, 0), 1 / speed.period(band, osc.FULL)
        if low < target < high:
            share = math.log(target / low) / math.log(high / low)
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (band, share)
    if best is None:
        raise BenchError(f"no band holds {target / 1e9:g} GHz in the period model")
    return best[0]


def code_source(port, levels, times, vdd):
    """Ideal edges into a kit INVx1 that drives one fine port, as the controller's output flop would.
    levels[i] is the port's level from the start of state i."""
    points = [(0.0, (1 - levels[0]) * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = times[index][0]
            points += [(at, (1 - levels[index - 1]) * vdd), (at + EDGE, (1 - levels[index]) * vdd)]
    text = " ".join(f"{time:.9e} {level:g}" for time, level in points)
    return [f"v{port} {port}_n vss pwl({text})", f"x{port} vss vdd {port}_n {port} INVx1_ASAP7_75t_R"]


def deck(states, times, band, header, netlist, vdd, step):
    stop = times[-1][2]
    lines = ["* DCO carry glitch bench", header.rstrip(), f".include {netlist}", f".options {osc.OPTIONS}", ""]

    # Supply and vctl at its rest point
    # Ramp the supply from zero, because with the kit inverters on the code ports the operating point at ff
    # and -40 C failed at vctl, with the default solver and with KLU, for some starting codes
    lines += ["vsup vdd 0 pwl(0 0 50.3p {vdd})", "vgnd vss 0 0"]
    lines += osc.control_source([osc.Step("rest", band, states[0].code)], [(0.0, 0.0, stop)], vdd)

    # Start the ring once the supply and codes are up
    lines += ["ven en_src vss pwl(0 0 100.3p 0 115.6p {vdd})", "ren en_src en 1k", ""]

    # Band held, fine code through the kit inverters
    for bit in reversed(range(5)):
        lines.append(f"vband{bit} band{bit} vss {vdd * (band >> bit & 1):g}")
    for port in spice.FINE_PORTS:
        lines += code_source(port, [spice.fine_levels(state.code)[port] for state in states], times, vdd)
    ports = " ".join([*(f"band{bit}" for bit in reversed(range(5))), *spice.FINE_PORTS])
    lines += ["", f"xdco vctl {ports} en out vdd vss dco", ""]

    # Load of the output buffer's first stage, as in the oscillator bench
    lines += ["nloadp load out vdd vdd pmos_rvt l=20n nfin=2", "nloadn load out vss vss nmos_lvt l=20n nfin=4",
              "cwload load vss {0.15f*wire}", "cfanout load vss 1.2f", ""]

    lines += [".save v(out)", f".tran {step:.6g} {stop:.9e} 0 {step:.6g}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", "wrdata wave.txt v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_edges(time, value, level):
    """Rising crossings of level, each placed on the cubic through the two samples either side of it."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value >= level
    at = np.nonzero(~above[:-1] & above[1:])[0]
    at = at[(at >= 1) & (at + 2 < time.size)]
    if at.size == 0:
        return np.array([])
    nodes = at[:, None] + np.arange(-1, 3)[None, :]
    x, y = time[nodes] - time[at][:, None], value[nodes] - level

    # Newton's method on the Lagrange cubic, from the linear estimate
    def cubic(point):
        total, slope = np.zeros_like(point), np.zeros_like(point)
        for i in range(4):
            others = [j for j in range(4) if j != i]
            denominator = np.prod([x[:, i] - x[:, j] for j in others], axis=0)
            factors = [point - x[:, j] for j in others]
            total += y[:, i] * np.prod(factors, axis=0) / denominator
            slope += y[:, i] * (factors[0] * factors[1] + factors[0] * factors[2] + factors[1] * factors[2]) / denominator
        return total, slope

    point = x[:, 1] - y[:, 1] * (x[:, 2] - x[:, 1]) / (y[:, 2] - y[:, 1])
    for _ in range(6):
        total, slope = cubic(point)
        point = np.clip(point - total / slope, x[:, 1], x[:, 2])
    return time[at] + point


@dataclasses.dataclass
class Line:
    """Edge index against time, fitted over a settled window: index = offset + frequency * time."""
    offset: float
    frequency: float

    def phase(self, time):
        return self.offset + self.frequency * time


def fit(edges, start, stop):
    """Line through the edges inside [start, stop], counted by their index in edges."""
    index = np.nonzero((edges >= start) & (edges <= stop))[0]
    if index.size < 4:
        raise BenchError(f"the window from {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns holds {index.size} rising edges, fewer than 4")
    frequency, offset = np.polyfit(edges[index], index.astype(float), 1)
    return Line(offset, frequency)


def glitch(before, after, at, cycle=REFERENCE):
    """Phase lost over the cycle that follows a step at time at, beyond an instant change, in LSB.

    The phase moved is read from the settled lines either side, and one LSB is the step's own change of
    frequency over the cycle. A step that takes effect d late gives d / cycle.
    """
    change = after.frequency - before.frequency
    if abs(change) < STEP_LEAST * before.frequency:
        raise BenchError(f"the step at {at * 1e9:.3f} ns changed the frequency by {100 * change / before.frequency:+.5f}%, so it has no LSB")
    moved = after.phase(at + cycle) - before.phase(at)
    return (after.frequency * cycle - moved) / (change * cycle)


def check_edges(edges):
    """Fail on a lost or doubled edge: every period must lie within a factor of 1.6 of the median."""
    if edges.size < 8:
        raise BenchError(f"out has {edges.size} rising edges")
    periods = np.diff(edges)
    middle = np.median(periods)
    odd = np.nonzero((periods < middle / 1.6) | (periods > middle * 1.6))[0]
    if odd.size:
        raise BenchError(f"out has a period of {periods[odd[0]] * 1e12:.1f} ps at {edges[odd[0]] * 1e9:.3f} ns, against a median of {middle * 1e12:.1f} ps")


def steps(time, out, states, times):
    """{state name: (glitch in LSB, fine step in %, return error as a share of the step)} of every measured
    step, and {state name: settled frequency}. The return error is the change of the pair's low code's
    frequency between the window before the step up and the window after the step back."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    running = time >= times[0][1]
    if np.count_nonzero(running) < 8:
        raise BenchError("the run ended before its first window")
    high, low = np.max(out[running]), np.min(out[running])
    if high - low < 0.2:
        raise BenchError(f"out swings by {high - low:.3f} V after the start")
    edges = rising_edges(time[running], out[running], (high + low) / 2)
    check_edges(edges)

    lines = [fit(edges, settled, stop) for _, settled, stop in times]
    found, settled = {}, {}
    for index, state in enumerate(states):
        settled[state.name] = lines[index].frequency
        if not state.measured:
            continue
        before, after = lines[index - 1], lines[index]
        at = times[index][0] + EDGE / 2
        change = after.frequency - before.frequency
        lsb = glitch(before, after, at)
        if states[index - 1].measured:
            first, last = lines[index - 2], lines[index]
        else:
            first, last = lines[index - 1], lines[index + 1]
        found[state.name] = (lsb, 100 * change / before.frequency, abs(last.frequency - first.frequency) / abs(change))
    return found, settled


def figures(found, plain=PLAIN):
    plain_names = {f"{plain[0]}_to_{plain[1]}", f"{plain[1]}_to_{plain[0]}"}
    carries = {name: value for name, value in found.items() if name not in plain_names}
    if not carries or len(plain_names & found.keys()) != 2:
        raise BenchError("the run lacks the plain step or every carry")
    worst = max(carries, key=lambda name: abs(carries[name][0]))
    result = {
        "glitch_lsb": abs(carries[worst][0]),
        "glitch_plain_lsb": max(abs(found[name][0]) for name in plain_names),
        "fine_step_min_pct": min(abs(value[1]) for value in found.values()),
        "fine_step_max_pct": max(abs(value[1]) for value in found.values()),
        "return_max_pct": 100 * max(value[2] for value in found.values()),
    }
    if result["return_max_pct"] > 100 * RETURN_LIMIT:
        raise BenchError(f"a pair's low code came back {result['return_max_pct']:.0f}% of its step away, so the ring had not settled after a move")
    return result, worst


def speed_probe(header, netlist, vdd, folder):
    """osc's speed run: the periods of the fastest and slowest codes."""
    probe = osc.speed_steps()
    times = osc.schedule(probe, osc.GUESS, osc.SPEED_STEP)
    print(f"carry: running the speed probe over {times[-1][2] * 1e9:.1f} ns", flush=True)
    spice.run(osc.deck(probe, times, header, netlist, vdd, osc.SPEED_STEP), folder, "speed", minutes=10)
    table = measure.read_table(folder / "wave.txt", ["time", "v(out)"])
    (folder / "wave.txt").rename(folder / "speed.txt")
    found = osc.frequencies(table["time"], table["v(out)"], probe, times)
    return osc.Speed(1 / found["top"], 1 / found["bottom"]), table["time"].size


def setting(arguments):
    """(corner, header, netlist, folder) from signoff's environment, or from the arguments when run by hand."""
    corner = spice.corner_from_environment()
    if corner:
        return corner, Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    if not arguments.netlist:
        raise SystemExit("carry: give --netlist with the DCO and the kit's INVx1, or run this bench through signoff")
    corner = spice.corners()[arguments.corner]
    wire = arguments.wire or corner["params"]["wire"]
    folder = Path(arguments.out or ROOT / "build" / "carry" / f"{corner['name']}_wire{wire:g}")
    return corner, spice.header(corner, wire), arguments.netlist, folder


def main():
    parser = argparse.ArgumentParser(description="DCO phase glitch at one-code fine steps across the major carries")
    parser.add_argument("--corner", default="tt", help="corner when run by hand")
    parser.add_argument("--wire", type=float, help="wire load factor when run by hand")
    parser.add_argument("--netlist", help="netlist with the DCO and the kit's INVx1, when run by hand")
    parser.add_argument("--band", type=int, help="band to use in place of the speed probe's choice")
    parser.add_argument("--cycle-steps", type=float, default=CYCLE_STEPS, help="time steps per period at the target")
    parser.add_argument("--window", type=float, default=WINDOW * 1e9, help="settled window after each step, in ns")
    parser.add_argument("--start", type=float, default=START * 1e9, help="settling time of the first code in ns, which moves the ring's phase at every step")
    parser.add_argument("--pairs", help="comma-separated LOW/HIGH code pairs in place of the full list, the plain pair first")
    parser.add_argument("--out", help="run folder when run by hand")
    arguments = parser.parse_args()

    corner, header, netlist, folder = setting(arguments)
    folder.mkdir(parents=True, exist_ok=True)
    pairs = (PLAIN, *CARRIES)
    if arguments.pairs:
        pairs = [tuple(int(code) for code in pair.split("/")) for pair in arguments.pairs.split(",")]

    try:
        # Find the band that holds the target
        speed, points = speed_probe(header, netlist, corner["vdd"], folder)
        band = choose_band(speed) if arguments.band is None else arguments.band
        step = 1 / TARGET_HZ / arguments.cycle_steps
        print(f"carry: periods of {speed.top * 1e12:.1f} ps at the top and {speed.bottom * 1e12:.1f} ps at the bottom, band {band}", flush=True)

        # Step the fine code across each carry and back
        states = walk(pairs, arguments.start * 1e-9)
        times = schedule(states, step, arguments.window * 1e-9)
        print(f"carry: running {len(states)} states over {times[-1][2] * 1e9:.1f} ns at a time step of {step * 1e12:.3g} ps", flush=True)
        spice.run(deck(states, times, band, header, netlist, corner["vdd"], step), folder, "steps", minutes=30)
        table = measure.read_table(folder / "wave.txt", ["time", "v(out)"])
        (folder / "wave.txt").rename(folder / "steps.txt")
        points += table["time"].size
        found, settled = steps(table["time"], table["v(out)"], states, times)
        for name, (lsb, change, error) in found.items():
            print(f"carry: step {name} glitches by {lsb:+.4f} LSB, fine step {change:+.5f}%, return error {100 * error:.1f}% of the step", flush=True)
        result, worst = figures(found, pairs[0] if arguments.pairs else PLAIN)
    except (measure.MeasureError, spice.SimulationError, BenchError) as error:
        raise SystemExit(f"carry: {error}") from None

    print(f"carry: the worst carry is {worst}", flush=True)
    codes = sorted((state.code, settled[state.name]) for state in states)
    result |= {"band": band, "f_low_ghz": codes[0][1] / 1e9, "f_high_ghz": codes[-1][1] / 1e9}
    if not all(math.isfinite(value) for value in result.values()):
        raise SystemExit(f"carry: a figure is not a number: {result}")

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    result |= {"points": points, "cpu_s": sum(part.ru_utime + part.ru_stime for part in used)}
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
