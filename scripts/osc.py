# Oscillator bench of the DCO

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
import spice  # noqa: E402

ROOT = spice.ROOT
BANDS = 32
TOP = BANDS - 1
FULL = 1023
MIDDLE = 512
REST = 0.35
OFFSET = 0.010
TARGET_HZ = 5.0e9
GAIN_BANDS = (0, 16, TOP)
# The major carries of the top and bottom bands, and the last step of the top band
CARRIES = [(255, 256), (511, 512), (767, 768)]
LAST = (FULL - 1, FULL)

# Each group of bands runs as its own transient, at a time step sized to its fastest code, so that the slow
# bands do not pay for the fast ones
SEGMENTS = [range(0, 3), range(3, 11), range(11, 17), range(17, 21), range(21, 25), range(25, 29), range(29, BANDS)]
# Time steps per period of the fastest code in a walk. Half a step over a whole number puts that code's edges
# at two alternating phases of the time grid, and a window of whole cycles averages them out.
CYCLE_STEPS = 50.5
# Fixed step of the speed run
SPEED_STEP = 3e-12
# Code edges through 1 kOhm
EDGE = 15.3e-12
SOURCE_OHMS = 1e3
# Step lengths are stretched by this much over the period model
MARGIN = 1.12
# The fine bank's span in coarse units, for the period model
FINE_UNITS = 4.0
OPTIONS = "method=trap rshunt=1e10"

# Settling before a window, in periods of the top band, after a band change or a move to a band's far end, after
# a move of about 256 codes to a carry, after a one-code step, and after a gain step's move of vctl
EDGE_HOLD = 5
MOVE_HOLD = 16
STEP_HOLD = 3
GAIN_HOLD = 8
# Whole cycles of a carry's window in the top and bottom bands, and cycles of the ring's start before the first code
TOP_COUNT = 8
BOTTOM_COUNT = 4
START_CYCLES = 4
# A band edge reads one period, from the first crossing of either direction once its window opens. The window
# opens this many periods after the code has settled, so that the period read lies about where two whole cycles
# from a rising crossing were centred, and holds this many periods beyond the one read for the wait to the first
# crossing (out is high for 51 to 58% of a cycle)
EDGE_LEAD = 0.5
EDGE_WAIT = 0.6


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Step:
    name: str
    band: int
    fine: int
    offset: float = 0.0
    # Cycles before the window, and at least this many periods of the top band, since the code buffers
    # and the bleed resistors settle about as fast as the ring runs at each corner
    settle: float = 1.5
    hold: float = 0.0
    # Whole cycles the window must hold; a step without a window only settles
    count: int = 2
    # One period from a crossing of either direction, as for a band edge
    single: bool = False


@dataclasses.dataclass
class Speed:
    """Period model of one corner, from the measured periods of the fastest and slowest codes.

    The period is close to linear in the switched capacitance, and the step lengths carry a margin over it.
    The cycle count of every window is checked, so a ring slower than the model fails the run.
    """
    top: float
    bottom: float

    def period(self, band, fine):
        load = ((TOP - band) + (FULL - fine) / FULL * FINE_UNITS) / (TOP + FINE_UNITS)
        return self.top + (self.bottom - self.top) * load


# Generous enough for every corner, for the speed run alone
GUESS = Speed(300e-12, 1.6e-9)
# The same for this bench's shorter speed run, whose bottom window holds one cycle: the slowest bottom measured
# is 826 ps (ss, 125 C, wire 2)
PROBE = Speed(300e-12, 1.0e-9)


def edge_step(band, fine):
    return Step(f"band{band}_fine{fine}", band, fine, hold=EDGE_HOLD, count=1, single=True)


def band_steps(band):
    """The codes of one band, in order: its two ends, then the carries and gain steps of the bands that have them.

    The walk enters a band at the end where it left the last one and crosses to the other end, so that only one
    of band and fine moves at a band change. Each pair of codes one apart follows a move of about 256 codes, which
    the first of them waits out, so the second needs only the code's own edge. The gain steps follow fine 512 where
    a carry leaves it, or the band's far end.
    """
    entry, leave = (0, FULL) if band % 2 == 0 else (FULL, 0)
    pairs = CARRIES + [LAST] * (band == TOP) if band in (0, TOP) else []
    count = TOP_COUNT if band == TOP else BOTTOM_COUNT
    # Every coarse switch is closed in band 0, so no bleed node is left to settle after a move
    move = MOVE_HOLD if band else EDGE_HOLD
    gains = [Step(f"band{band}_fine{MIDDLE}_vctl_{sign}10mv", band, MIDDLE, offset=offset, hold=GAIN_HOLD, count=3)
             for offset, sign in ((-OFFSET, "minus"), (OFFSET, "plus"))] if band in GAIN_BANDS else []

    steps = [edge_step(band, entry), edge_step(band, leave)]
    if not pairs:
        steps += gains
    for low, high in pairs:
        steps += [Step(f"band{band}_carry_fine{low}", band, low, hold=move, count=count),
                  Step(f"band{band}_carry_fine{high}", band, high, hold=STEP_HOLD, count=count)]
        if high == MIDDLE:
            steps += gains
    return steps


def walk_steps(bands=range(BANDS)):
    """The codes that one run walks, in order, after a start at the first band's entry code that is not measured."""
    first = band_steps(bands[0])[0]
    walk = [Step("start", first.band, first.fine, settle=START_CYCLES, count=0)]
    for band in bands:
        walk += band_steps(band)
    return walk


# The carry bench's speed probe
def speed_steps():
    return [Step("top", TOP, FULL, settle=4, count=3), Step("bottom", 0, 0, settle=2, count=3)]


def probe_steps():
    """The speed run of this bench: one cycle at each end of the range, enough for the period model."""
    return [Step("top", TOP, FULL, settle=4, count=1), Step("bottom", 0, 0, settle=1, count=1)]


def point_steps(band, fine):
    """The code nearest the target, at rest and at -10 mV and +10 mV of vctl.

    The code lies in one of the upper bands, whose bleed nodes take several cycles to settle after the ring starts,
    so the rest window waits longer than a walk's first code.
    """
    return [Step("start", band, fine, settle=8, count=0),
            Step("rest", band, fine, settle=1, count=8),
            Step("minus10mv", band, fine, offset=-OFFSET, settle=3, count=4),
            Step("plus10mv", band, fine, offset=OFFSET, settle=3, count=4)]


def schedule(walk, speed, step):
    """(start, window start, end) of every step. Lengths sit off whole multiples of the time step, so that
    no code edge lands within rounding of a time point."""
    times, start = [], 0.0
    for item in walk:
        period = speed.period(item.band, item.fine)
        settle = max(item.settle * period, item.hold * speed.top)
        if item.single:
            settle += EDGE_LEAD * period
        length = settle + (MARGIN * (item.count + (EDGE_WAIT if item.single else 1)) * period if item.count else 0.0)
        length = (math.ceil(length / step) + 0.2137) * step
        times.append((start, start + settle, start + length))
        start += length
    return times


def bit_source(name, values, times, vdd):
    """PWL source of one code bit through its source resistance: values[i] holds from the start of step i."""
    points = [(0.0, values[0] * vdd)]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            at = times[index][0]
            points += [(at, values[index - 1] * vdd), (at + EDGE, values[index] * vdd)]
    text = " ".join(f"{time:.9e} {level:g}" for time, level in points)
    return [f"v{name} {name}_src vss pwl({text})", f"r{name} {name}_src {name} {SOURCE_OHMS:g}"]


def control_source(walk, times, vdd):
    """vctl at its rest point, moved by the offset of each gain step, through the loop resistor."""
    levels = [vdd - REST + item.offset for item in walk]
    points = [(0.0, levels[0])]
    for index in range(1, len(walk)):
        if levels[index] != levels[index - 1]:
            at = times[index][0]
            points += [(at, levels[index - 1]), (at + EDGE, levels[index])]
    text = " ".join(f"{time:.9e} {level:.6f}" for time, level in points)
    return [f"vrest rest vss pwl({text})", "rctl rest vctl 10k"]


def deck(walk, times, header, netlist, vdd, step):
    lines = ["* DCO oscillator bench", header.rstrip(), f".include {netlist}", f".options {OPTIONS}", ""]

    # Supply, with the DCO on its own source for its power
    lines += ["vsup vdd 0 {vdd}", "vgnd vss 0 0", "vdco vdd_dco vdd 0"]
    lines += control_source(walk, times, vdd)

    # Start the ring once the codes are set
    lines += ["ven en_src vss pwl(0 0 20.3p 0 35.6p {vdd})", "ren en_src en 1k", ""]

    # Codes
    for bit in reversed(range(5)):
        lines += bit_source(f"band{bit}", [(item.band >> bit) & 1 for item in walk], times, vdd)
    for port in spice.FINE_PORTS:
        lines += bit_source(port, [spice.fine_levels(item.fine)[port] for item in walk], times, vdd)
    ports = " ".join([*(f"band{bit}" for bit in reversed(range(5))), *spice.FINE_PORTS])
    lines += ["", f"xdco vctl {ports} en out vdd_dco vss dco", ""]

    # Load of the output buffer's first stage
    # The two inverters that it drives are a capacitor of their mean gate charge over a swing (0.65 to 2.85 fF
    # in an ac run at tt). Built as inverters with bare outputs, they switched in a few ps, and at time
    # steps of 8 ps and more the runs stopped with "Timestep too small".
    lines += ["nloadp load out vdd vdd pmos_rvt l=20n nfin=2", "nloadn load out vss vss nmos_lvt l=20n nfin=4",
              "cwload load vss {0.15f*wire}", "cfanout load vss 1.2f", ""]

    stop = times[-1][2]
    lines += [".save v(out) i(vdco)", f".tran {step:.6g} {stop:.9e} 0 {step:.6g}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", "wrdata wave.txt v(out) i(vdco)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cubic_crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, each placed on the cubic through the two samples either side of
    it. Crossings without two samples on each side are left out."""
    # Reject a garbled waveform
    measure.crossings(time, value, level, edge)

    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value >= level
    at = np.nonzero((~above[:-1] & above[1:]) if edge == "rise" else (above[:-1] & ~above[1:]))[0]
    at = at[(at >= 1) & (at + 2 < time.size)]
    nodes = at[:, None] + np.arange(-1, 3)[None, :]
    x, y = time[nodes] - time[at][:, None], value[nodes] - level

    def cubic(point):
        total = np.zeros_like(point)
        for i in range(4):
            term = y[:, i].copy()
            for j in range(4):
                if j != i:
                    term *= (point - x[:, j]) / (x[:, i] - x[:, j])
            total += term
        return total

    # Bisect between the two samples that bracket the crossing
    low, high = np.zeros(at.size), x[:, 2].copy()
    for _ in range(40):
        middle = (low + high) / 2
        below = np.sign(cubic(middle)) == np.sign(y[:, 1])
        low, high = np.where(below, middle, low), np.where(below, high, middle)
    return time[at] + (low + high) / 2


def window_edges(time, out, start, stop, edge, fit):
    """Crossings of out's mid-swing in [start, stop], found in the window's own swing: linear, or with fit on
    the cubic through the samples around each."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise measure.MeasureError(f"the window from {start:.4e} s to {stop:.4e} s holds too few points")
    high, low = np.max(out[inside]), np.min(out[inside])
    if high - low < 0.2:
        raise measure.MeasureError(f"out swings by {high - low:.3f} V in the window from {start:.4e} s")
    if not fit:
        return measure.crossings(time[inside], out[inside], (high + low) / 2, edge)
    first, last = np.nonzero(inside)[0][[0, -1]]
    near = slice(max(first - 2, 0), last + 3)
    edges = cubic_crossings(time[near], out[near], (high + low) / 2, edge)
    return edges[(edges >= start) & (edges <= stop)]


def window_frequency(time, out, start, stop, fit=False):
    """Frequency of the whole cycles of out inside [start, stop], from rising crossings of its mid-swing: the
    first and last, or with fit a straight line through all of them. Returns (frequency, whole cycles)."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    edges = window_edges(time, out, start, stop, "rise", fit)
    if edges.size < 2:
        raise measure.MeasureError(f"the window from {start:.4e} s holds fewer than two rising edges")
    if fit:
        return 1 / np.polyfit(np.arange(edges.size), edges, 1)[0], edges.size - 1
    return (edges.size - 1) / (edges[-1] - edges[0]), edges.size - 1


def window_period(time, out, start, stop):
    """Frequency of the first whole period of out inside [start, stop], from the first crossing of its mid-swing in
    either direction to the next in the same direction. Returns (frequency, 1), or (0, 0) if none fits."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    edges = [window_edges(time, out, start, stop, edge, True) for edge in ("rise", "fall")]
    edges = [crossings for crossings in edges if crossings.size >= 2]
    if not edges:
        return 0.0, 0
    first = min(edges, key=lambda crossings: crossings[0])
    return 1 / (first[1] - first[0]), 1


def cycle_power(time, out, current, volts, start, stop):
    """Mean power in mW that the supply delivers over the whole cycles of out inside [start, stop], from its first
    rising crossing of mid-swing to its last. The current comes in a few short pulses a cycle, so a window cut
    mid-cycle would read a pulse more or less."""
    edges = window_edges(np.asarray(time, dtype=float), np.asarray(out, dtype=float), start, stop, "rise", True)
    if edges.size < 2:
        raise measure.MeasureError(f"the power window from {start:.4e} s holds fewer than two rising edges")
    return measure.power_mw(time, current, volts, edges[0], edges[-1])


def frequencies(time, out, walk, times, fit=False):
    """{step name: frequency} of every step with a window, which must hold the step's count of whole cycles."""
    found = {}
    for item, (_, settled, stop) in zip(walk, times):
        if not item.count:
            continue
        if item.single:
            frequency, cycles = window_period(time, out, settled, stop)
        else:
            frequency, cycles = window_frequency(time, out, settled, stop, fit)
        if cycles < item.count:
            raise BenchError(f"{item.name} held {cycles} whole cycles in its window, fewer than {item.count}, so the period model is too fast")
        found[item.name] = frequency
    return found


def overlaps(found):
    """Overlap of each band with the next, in %: its top against the next band's bottom."""
    return [100 * (found[f"band{band}_fine{FULL}"] / found[f"band{band + 1}_fine0"] - 1) for band in range(TOP)]


def fine_steps(found):
    """{label: change in %} of each measured fine step, against the lower code's frequency."""
    result = {}
    for band in (0, TOP):
        for low, high in CARRIES + [LAST] * (band == TOP):
            before, after = found[f"band{band}_carry_fine{low}"], found[f"band{band}_carry_fine{high}"]
            result[f"band{band}_fine{low}_to_{high}"] = 100 * (after / before - 1)
    return result


def gain(low, high):
    """Kv/f in 1/V from the frequencies at -10 mV and +10 mV of vctl. A lower vctl gives a higher frequency."""
    return (low - high) / (2 * OFFSET) / ((low + high) / 2)


def fine_shape(found, band):
    """(code, share) points of the fine curve measured at the carries of band: the share of the band's span in
    log frequency that each code reaches."""
    low, high = found[f"band{band}_fine0"], found[f"band{band}_fine{FULL}"]
    points = [(0.0, 0.0)]
    for first, second in CARRIES:
        middle = math.sqrt(found[f"band{band}_carry_fine{first}"] * found[f"band{band}_carry_fine{second}"])
        points.append(((first + second) / 2, math.log(middle / low) / math.log(high / low)))
    return points + [(float(FULL), 1.0)]


def target_code(found, target=TARGET_HZ):
    """(band, fine) of the band whose range holds the target nearest its middle on a log scale, or None.

    The fine code follows the shape of the fine curve measured in the nearer of the top and bottom bands.
    """
    best = None
    for band in range(BANDS):
        low, high = found[f"band{band}_fine0"], found[f"band{band}_fine{FULL}"]
        if low < target < high:
            share = math.log(target / low) / math.log(high / low)
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (band, share)
    if best is None:
        return None
    band, share = best
    codes, shares = zip(*fine_shape(found, TOP if band >= BANDS // 2 else 0))
    if any(later <= earlier for earlier, later in zip(shares, shares[1:])):
        raise BenchError(f"the fine curve of band {TOP if band >= BANDS // 2 else 0} does not rise at every carry")
    return band, int(round(np.interp(share, shares, codes)))


def figures(found):
    """The bench's figures, the label of the largest fine step, and the fine steps."""
    overlap = overlaps(found)
    changes = fine_steps(found)
    least = int(np.argmin(overlap))
    largest = max(changes, key=lambda name: abs(changes[name]))
    result = {
        "fmin_ghz": found["band0_fine0"] / 1e9,
        "fmax_ghz": found[f"band{TOP}_fine{FULL}"] / 1e9,
        "overlap_min_pct": overlap[least],
        "overlap_min_band": least,
        "fine_step_max_pct": abs(changes[largest]),
        "fine_step_min_pct": min(changes.values()),
        "bands_rising": int(all(found[f"band{band + 1}_fine0"] > found[f"band{band}_fine0"] for band in range(TOP))),
    }
    for band in GAIN_BANDS:
        result[f"kv_over_f_band{band}"] = gain(found[f"band{band}_fine{MIDDLE}_vctl_minus10mv"], found[f"band{band}_fine{MIDDLE}_vctl_plus10mv"])
    return result, largest, changes


class Bench:

    def __init__(self, header, netlist, vdd, folder):
        self.header, self.netlist, self.vdd, self.folder = header, netlist, vdd, Path(folder)
        self.points = 0

    def run(self, name, walk, speed, step, fit=True):
        """Run one walk; returns ({step name: frequency}, waveform, schedule)."""
        times = schedule(walk, speed, step)
        print(f"osc: running {name}, {len(walk)} steps over {times[-1][2] * 1e9:.1f} ns at a time step of {step * 1e12:.3g} ps", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck(walk, times, self.header, self.netlist, self.vdd, step), self.folder, name, minutes=60)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        table = measure.read_table(self.folder / "wave.txt", ["time", "v(out)", "i(vdco)"])
        (self.folder / "wave.txt").rename(self.folder / f"{name}.txt")
        self.points += table["time"].size
        used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"osc: {name} took {table['time'].size} time points and {used:.1f} s of CPU", flush=True)
        return frequencies(table["time"], table["v(out)"], walk, times, fit), table, times


def setting(arguments):
    """(corner, header, netlist, folder) from signoff's environment, or from the arguments when run by hand."""
    corner = spice.corner_from_environment()
    if corner:
        return corner, Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    corner = dict(spice.corners()[arguments.corner])
    corner["params"] = dict(corner["params"])
    if arguments.temp is not None:
        corner["temp"] = arguments.temp
    if arguments.vdd is not None:
        corner["vdd"] = arguments.vdd
    for pair in arguments.param:
        name, value = pair.split("=")
        if name not in corner["params"]:
            raise SystemExit(f"osc: the corner has no parameter {name}")
        corner["params"][name] = float(value)
    wire = arguments.wire or corner["params"]["wire"]
    folder = Path(arguments.out or ROOT / "build" / "osc" / f"{corner['name']}_{corner['temp']:g}_wire{wire:g}")
    return corner, spice.header(corner, wire), arguments.netlist, folder


def main():
    parser = argparse.ArgumentParser(description="DCO band edges, major carries and gain, a group of bands a run")
    parser.add_argument("--corner", default="tt", help="corner when run by hand")
    parser.add_argument("--temp", type=float, help="temperature when run by hand")
    parser.add_argument("--vdd", type=float, help="supply when run by hand")
    parser.add_argument("--wire", type=float, help="wire load factor when run by hand")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE of a corner parameter when run by hand, such as cfactor=1.15")
    parser.add_argument("--netlist", default=str(ROOT / "circuits" / "dco.sp"), help="DCO netlist when run by hand")
    parser.add_argument("--cycle-steps", type=float, default=CYCLE_STEPS, help="time steps per period of the fastest code in each run")
    parser.add_argument("--out", help="run folder when run by hand")
    arguments = parser.parse_args()

    corner, header, netlist, folder = setting(arguments)
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(header, netlist, corner["vdd"], folder)

    try:
        # Find the speed of this corner at both ends of the range
        found, _, _ = bench.run("speed", probe_steps(), PROBE, SPEED_STEP, fit=False)
        speed = Speed(1 / found["top"], 1 / found["bottom"])
        print(f"osc: periods of {speed.top * 1e12:.1f} ps at the top and {speed.bottom * 1e12:.1f} ps at the bottom", flush=True)

        # Walk the band edges, the carries and the gain steps, a group of bands at a time
        found = {}
        for index, bands in enumerate(SEGMENTS):
            walk = walk_steps(bands)
            step = min(speed.period(item.band, item.fine) for item in walk) / arguments.cycle_steps
            part, _, _ = bench.run(f"walk{index + 1}", walk, speed, step)
            for name, frequency in part.items():
                found[name] = frequency
                print(f"osc: {name} runs at {frequency / 1e9:.6f} GHz", flush=True)
        result, largest, changes = figures(found)
        for name, change in changes.items():
            print(f"osc: fine step {name} changes the frequency by {change:+.5f}%", flush=True)
        print(f"osc: the largest fine step is {largest}, the least overlap lies above band {result['overlap_min_band']}", flush=True)

        # Measure the code nearest 5 GHz, its gain and its power
        code = target_code(found)
        if code is None:
            print(f"osc: no band holds {TARGET_HZ / 1e9:g} GHz", flush=True)
        else:
            walk = point_steps(*code)
            near, table, times = bench.run("target", walk, speed, speed.period(*code) / arguments.cycle_steps)
            power = cycle_power(table["time"], table["v(out)"], table["i(vdco)"], corner["vdd"], *times[1][1:])
            result |= {"target_band": code[0], "target_fine": code[1], "target_ghz": near["rest"] / 1e9,
                       "kv_over_f_target": gain(near["minus10mv"], near["plus10mv"]), "power_target_uw": power * 1e3}
    except (measure.MeasureError, spice.SimulationError) as error:
        raise SystemExit(f"osc: {error}") from None
    except BenchError as error:
        raise SystemExit(f"osc: {error}") from None

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    result |= {"points": bench.points, "cpu_s": sum(part.ru_utime + part.ru_stime for part in used)}
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
