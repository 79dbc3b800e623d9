#!/usr/bin/env python3
# Output gate test of the clock buffer

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "outbuf_gate.sp"
CIRCUIT = ROOT / "circuits" / "outbuf.sp"

SEED = 20261
TOGGLES = 20
EDGE = 20e-12
SHORTEST_SHARE = 0.4

# Highest clk_out allowed, as a share of vdd, from the start until oe first rises
START_SHARE = 0.1

# Leave this many ring cycles before the first toggle and between toggles
LEAD_CYCLES = 3
GAP_CYCLES = (3, 7)
TAIL_CYCLES = 4


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file. Raises on an empty or malformed file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) < 2 or len(values) % 2:
            raise ValueError(f"{path}:{number}: expected time and value columns, got {len(values)} fields")
        rows.append(values[:2])
    if not rows:
        raise ValueError(f"{path}: empty waveform")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def pulse_widths(time, value, threshold):
    """High and low times of a clock, each between successive crossings of threshold.

    A high time runs from a rising crossing to the next falling one, a low time from a
    falling crossing to the next rising one. Partial phases at either end are left out.
    Crossing times are interpolated linearly between samples.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform contains NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")

    # Locate the crossings
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        raise ValueError(f"waveform never crosses {threshold:g}")
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]

    # Pair each crossing with the next one
    span = np.diff(crossing)
    highs = span[rising[:-1]]
    lows = span[~rising[:-1]]
    return highs, lows


def stray_pulses(rise_times, oe_time, oe_value, threshold, window):
    """Rising edges of clk_out that follow a whole window of oe low."""
    oe_time = np.asarray(oe_time, dtype=float)
    oe_value = np.asarray(oe_value, dtype=float)
    stray = []
    for rise in rise_times:
        inside = (oe_time > rise - window) & (oe_time <= rise)
        start = np.interp(rise - window, oe_time, oe_value)
        if start <= threshold and not np.any(oe_value[inside] > threshold):
            stray.append(rise)
    return stray


def start_peak(time, value, oe_time, oe_value, threshold):
    """Highest value of a waveform from the start until oe first crosses threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    oe_time = np.asarray(oe_time, dtype=float)
    oe_value = np.asarray(oe_value, dtype=float)
    if oe_value[0] > threshold:
        raise ValueError("oe starts high")
    crossed = np.nonzero(oe_value > threshold)[0]
    end = oe_time[crossed[0]] if crossed.size else oe_time[-1]
    inside = time <= end
    if not np.any(inside):
        raise ValueError("no sample before oe rises")
    return float(value[inside].max()), float(end)


def rising_edges(time, value, threshold):
    """Interpolated times of the rising crossings of threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def toggle_times(period, seed=SEED, count=TOGGLES):
    """Seeded oe toggle times, each at a random phase of its ring cycle."""
    generator = np.random.default_rng(seed)
    cycle = LEAD_CYCLES
    times = []
    for _ in range(count):
        times.append((cycle + generator.uniform(0.0, 1.0)) * period)
        cycle += int(generator.integers(GAP_CYCLES[0], GAP_CYCLES[1] + 1))
    return np.array(times)


def swept_times(period, first, last, count=TOGGLES):
    """oe toggle times at evenly spaced phases from first to last, four cycles apart."""
    phases = np.linspace(first, last, count)
    return (LEAD_CYCLES + 4 * np.arange(count) + phases) * period


def oe_source(times, vdd):
    """PWL source line for oe, starting low, with a 20 ps edge at every toggle."""
    points = ["0 0"]
    level = 0.0
    for time in times:
        points.append(f"{time:.6e} {level:g}")
        level = vdd - level
        points.append(f"{time + EDGE:.6e} {level:g}")
    return "Voe oe_source 0 PWL(" + " ".join(points) + ")"


def build_deck(frequency, toggles, stop, corner, wire=None, ring_start="low"):
    """The committed bench with its frequency, oe toggles, stop time and circuit path filled in."""
    title, body = DECK.read_text().split("\n", 1)
    replacements = [
        (r"(?m)^\.include \.\./circuits/outbuf\.sp$", f".include {CIRCUIT}"),
        (r"(?m)^\.param freq=.*$", f".param freq={frequency:.6e}"),
        (r"(?m)^\.csparam stop=.*$", f".csparam stop={stop:.6e}"),
        (r"(?m)^Voe .*$", oe_source(toggles, corner["vdd"])),
    ]

    # Start the ring in its high phase by swapping the levels of its pulse
    if ring_start == "high":
        replacements.append((r"(?m)^Vring ring_source 0 PULSE\(0 \{ringtop\} ",
                             "Vring ring_source 0 PULSE({ringtop} 0 "))
    for pattern, line in replacements:
        body, count = re.subn(pattern, lambda _: line, body)
        if count != 1:
            raise RuntimeError(f"{DECK.name}: expected one line matching {pattern}")

    # The header must follow the title line, which ngspice always takes as a comment
    return title + "\n" + spice.header(corner, wire) + body


def main(argv=None):
    parser = argparse.ArgumentParser(description="Toggle oe at random ring phases and check every clk_out pulse.")
    parser.add_argument("--frequency", type=float, default=5.0, help="ring clock in GHz")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, help="wire load factor in place of the corner's")
    parser.add_argument("--folder", type=Path, help="run folder (default build/outbuf_gate/CORNER_FREQUENCYg)")
    parser.add_argument("--ring-start", choices=("low", "high"), default="low",
                        help="phase of the ring at the start, with oe low")
    parser.add_argument("--sweep", type=float, nargs=2, metavar=("FIRST", "LAST"),
                        help="step the toggles evenly over these phases of the ring cycle instead")
    args = parser.parse_args(argv)

    frequency = args.frequency * 1e9
    period = 1.0 / frequency
    corner = spice.corners()[args.corner]
    suffix = f"_wire{args.wire:g}" if args.wire else ""
    suffix += "_start_high" if args.ring_start == "high" else ""
    folder = args.folder or ROOT / "build" / "outbuf_gate" / f"{args.corner}_{args.frequency:g}g{suffix}"
    vdd = corner["vdd"]

    # Write the deck
    if args.sweep:
        toggles = swept_times(period, *args.sweep)
        pattern = f"phases swept from {args.sweep[0]:g} to {args.sweep[1]:g}"
    else:
        toggles = toggle_times(period)
        pattern = f"seed {SEED}"
    stop = toggles[-1] + TAIL_CYCLES * period
    load = f", wire {args.wire:g}" if args.wire else ""
    print(f"outbuf_gate: {args.corner}{load}, {args.frequency:g} GHz, {TOGGLES} oe toggles with {pattern}, "
          f"ring starting {args.ring_start}, {stop * 1e9:.2f} ns", flush=True)
    deck = build_deck(frequency, toggles, stop, corner, args.wire, args.ring_start)

    # Run it
    print(f"outbuf_gate: running ngspice in {folder}", flush=True)
    try:
        spice.run(deck, folder, name="outbuf_gate")
    except spice.SimulationError as error:
        print(f"outbuf_gate: FAIL, simulation did not complete: {error}")
        return 1

    # Measure every pulse
    print("outbuf_gate: measuring clk_out and clk_fb", flush=True)
    failures = []
    threshold = vdd / 2
    shortest = SHORTEST_SHARE * period
    waveforms = {}
    for name in ("clk_out", "clk_fb", "oe"):
        try:
            waveforms[name] = read_waveform(folder / f"{name}.txt")
            if name != "oe":
                waveforms[name] += pulse_widths(*waveforms[name], threshold)
        except ValueError as error:
            print(f"outbuf_gate: FAIL, {name}: {error}")
            return 1
    time, clk_out, highs, lows = waveforms["clk_out"]
    _, _, fb_highs, fb_lows = waveforms["clk_fb"]
    oe_time, oe = waveforms["oe"]

    # Check that the gate starts closed, with no initial condition in the bench
    try:
        peak, first_rise = start_peak(time, clk_out, oe_time, oe, threshold)
    except ValueError as error:
        print(f"outbuf_gate: FAIL, start: {error}")
        return 1
    start_limit = START_SHARE * vdd
    print(f"start_peak_mv = {peak * 1e3:.2f}")
    if peak > start_limit:
        failures.append(f"clk_out reached {peak * 1e3:.0f} mV before oe first rose at {first_rise * 1e9:.3f} ns, "
                        f"over {start_limit * 1e3:.0f} mV")

    if highs.size == 0:
        failures.append("clk_out gave no pulse")
    else:
        print(f"shortest_pulse_ps = {highs.min() * 1e12:.2f}")
        print(f"pulses = {highs.size}")
        if highs.min() < shortest:
            failures.append(f"clk_out pulse of {highs.min() * 1e12:.1f} ps, under {shortest * 1e12:.1f} ps")
    if lows.size:
        print(f"shortest_gap_ps = {lows.min() * 1e12:.2f}")
        if lows.min() < shortest:
            failures.append(f"clk_out gap of {lows.min() * 1e12:.1f} ps, under {shortest * 1e12:.1f} ps")

    # Check that clk_fb runs throughout and clk_out only while oe is high
    print(f"fb_pulses = {fb_highs.size}")
    if fb_highs.size < int(stop / period) - 2:
        failures.append(f"clk_fb gave {fb_highs.size} pulses in {stop / period:.0f} cycles")
    elif min(fb_highs.min(), fb_lows.min()) < shortest:
        failures.append("clk_fb gave a pulse or gap under the limit")
    stray = stray_pulses(rising_edges(time, clk_out, threshold), oe_time, oe, threshold, 2 * period)
    print(f"stray_pulses = {len(stray)}")
    if stray:
        failures.append(f"clk_out rose at {stray[0] * 1e9:.3f} ns with oe low for two cycles before")

    if failures:
        for failure in failures:
            print(f"outbuf_gate: FAIL, {failure}")
        return 1
    print(f"outbuf_gate: PASS, every pulse and gap is at least {SHORTEST_SHARE:.0%} of the {period * 1e12:.0f} ps period")
    return 0


if __name__ == "__main__":
    sys.exit(main())
