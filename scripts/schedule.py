#!/usr/bin/env python3
# Acquisition cycle model

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# Phase drift per reference cycle of one fine LSB held as a frequency error (0.0259% of 4 ns, tt run)
LSB_PS = 1.036
FRACTION_BITS = 6
LOCK_SHIFT = 7


def simulate(gain, ki_shift, offset, error_ps, cycles=75, latency=1, fraction=0.0, lsb_ps=LSB_PS):
    """Phase error (ps, div lagging is positive) and fine code against its target (LSB) at each reference edge.

    The proportional path takes gain times the error off at every cycle. The integral path is the RTL's:
    a retimed decision, a gain of 8 LSB shifted right by ki_shift and halved at each sign change, and a
    first-order modulator on six fractional bits. The target lies fraction of an LSB above an integer code,
    and the ring follows the code latency cycles late.
    """
    if not 0 <= ki_shift <= LOCK_SHIFT:
        raise ValueError("ki_shift runs from 0 to 7")
    if latency < 0 or cycles < 2:
        raise ValueError("latency must be 0 or more and cycles 2 or more")
    scale = 1 << FRACTION_BITS
    base = int(np.floor(fraction * scale))
    accumulator = (round(offset) << FRACTION_BITS) + base
    shift = ki_shift
    residue = 0
    error = float(error_ps)
    retimed = last = None
    codes = [accumulator >> FRACTION_BITS] * (latency + 1)
    errors, offsets = [], []
    for _ in range(cycles):
        errors.append(error)

        # Step the accumulator on the decision of the edge before
        early = error < 0
        if retimed is not None:
            if last is not None and retimed != last and shift < LOCK_SHIFT:
                shift += 1
            last = retimed
            step = (512 >> shift)
            accumulator += -step if retimed else step
        retimed = early

        # Dither the fraction onto the integer code
        total = residue + (accumulator & (scale - 1))
        residue = total & (scale - 1)
        codes.append((accumulator >> FRACTION_BITS) + (total >> FRACTION_BITS))

        # Move the phase by the proportional correction and the ring's frequency error
        held = codes[-1 - latency] - base / scale
        offsets.append(held)
        error = error - gain * error - lsb_ps * held
    return np.array(errors), np.array(offsets)


def locked(errors_ps):
    """The loop bench's lock test on a cycle trajectory."""
    errors = np.asarray(errors_ps) * 1e-12
    return measure.lock(errors, (errors < 0).astype(int))


def fit(errors_ps, ki_shift, offset, latencies=(0, 1, 2, 3)):
    """Gain, latency and target fraction that best reproduce a run's phase errors, with their RMS miss in ps."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    if errors_ps.size < 10 or not np.all(np.isfinite(errors_ps)):
        raise measure.MeasureError("a fit needs ten finite phase errors or more")
    best = None
    for latency, gain, fraction in itertools.product(latencies, np.arange(0.05, 0.5, 0.005), np.arange(0, 1, 0.125)):
        model, _ = simulate(gain, ki_shift, offset, errors_ps[0], errors_ps.size, latency, fraction)
        miss = float(np.sqrt(np.mean((model - errors_ps) ** 2)))
        if best is None or miss < best[0]:
            best = (miss, float(gain), latency, float(fraction))
    return {"rms_ps": best[0], "gain": best[1], "latency": best[2], "fraction": best[3]}


def read_cycles(path):
    """Phase errors in ps from the loop bench's cycles.csv."""
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    if table.shape[1] != 5 or table.shape[0] < 10:
        raise measure.MeasureError(f"{path} is not a table of cycles")
    return table[:, 1] * 1e12


def main():
    parser = argparse.ArgumentParser(description="Fit the acquisition cycle model to a loop run and sweep the gain schedule")
    parser.add_argument("cycles", nargs="?", help="cycles.csv of a loop bench run to fit")
    parser.add_argument("--ki-start", type=int, default=2, help="ki_start of the fitted run")
    parser.add_argument("--offset", type=int, default=-12, help="preset offset of the fitted run, in LSB")
    arguments = parser.parse_args()

    # Fit the run
    if arguments.cycles:
        print(f"schedule: fitting {arguments.cycles}", flush=True)
        found = fit(read_cycles(arguments.cycles), arguments.ki_start, arguments.offset)
        print(f"gain = {found['gain']:.3f}, latency = {found['latency']}, fraction = {found['fraction']:.3f}, "
              f"rms_ps = {found['rms_ps']:.2f}")

    # Sweep start gain, offset, loop gain and latency from a 100 ps lag
    print("schedule: locked starts out of 16 target fractions, and the latest settling (ns)")
    print("offset ki_start " + " ".join(f"G={gain:.2f}/L{latency}" for gain in (0.20, 0.22, 0.24, 0.26) for latency in (1, 2)))
    for offset, ki_shift in itertools.product((-12, -8), (2, 3, 4, 5)):
        cells = []
        for gain, latency in itertools.product((0.20, 0.22, 0.24, 0.26), (1, 2)):
            outcomes = [locked(simulate(gain, ki_shift, offset, 100.0, 75, latency, fraction)[0])
                        for fraction in np.arange(0, 1, 1 / 16)]
            count = sum(result for result, _ in outcomes)
            settle = max(index for _, index in outcomes) * 4
            cells.append(f"{count:2d} {settle:3d}ns")
        print(f"{offset:6d} {ki_shift:8d} " + "  ".join(cells))


if __name__ == "__main__":
    main()
