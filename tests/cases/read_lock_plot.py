#!/usr/bin/env python3
# Phase errors read off the lock transient plot

import sys
from pathlib import Path

import matplotlib.image as image
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PLOT = ROOT / "doc" / "lock_transient_tt.png"
OUT = Path(__file__).resolve().parent / "lock_transient_tt.csv"

# Pixels of the top panel's ticks: 100 ps at row 33 and 0 ps at row 129, 0 ns at column 77 and 300 ns at 488
ZERO_ROW, PIXELS_PER_PS = 129.0, 96.0 / 100
ZERO_COLUMN, PIXELS_PER_NS = 77.0, 411.0 / 300
DOT = np.array([0.12, 0.47, 0.71])


def main():
    print(f"read_lock_plot: reading {PLOT}", flush=True)
    pixels = image.imread(PLOT)[..., :3]
    blue = np.all(np.abs(pixels - DOT) < 0.15, axis=2)
    blue[140:] = False

    # Take each reference cycle's dot as the mean row of the blue pixels around its column
    errors = []
    for cycle in range(74):
        centre = ZERO_COLUMN + PIXELS_PER_NS * 4 * cycle
        rows, weights = [], []
        for column in range(int(centre - 1.5), int(centre + 1.5) + 2):
            found = np.nonzero(blue[:, column])[0]
            weight = max(0.0, 1.8 - abs(column - centre))
            if found.size and weight:
                rows.append(found.mean())
                weights.append(weight * found.size)
        if not rows:
            sys.exit(f"read_lock_plot: no dot near column {centre:.1f}")
        errors.append((ZERO_ROW - np.average(rows, weights=weights)) / PIXELS_PER_PS)

    header = ("Phase errors of the transistor loop at tt (loop bench, first row of its table), read off "
              "doc/lock_transient_tt.png by tests/cases/read_lock_plot.py, about 1 ps a pixel\ncycle,phase_error_ps")
    np.savetxt(OUT, np.column_stack([np.arange(len(errors)), errors]), delimiter=",", fmt=["%d", "%.2f"], header=header)
    print(f"read_lock_plot: wrote {len(errors)} cycles to {OUT}")


if __name__ == "__main__":
    main()
