# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def find_cycles(folder):
    found = sorted(Path(folder).rglob("cycles.csv"))
    if len(found) != 1:
        raise SystemExit(f"plot: expected one cycles.csv under {folder}, found {len(found)}")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description="Plot the closed loop's lock transient")
    parser.add_argument("run", help="folder of a loop run (searched for cycles.csv)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Lock transient, typical corner, transistor loop")
    arguments = parser.parse_args()

    path = find_cycles(arguments.run)
    print(f"plot: reading {path}")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 10 or not all(np.all(np.isfinite(data[name])) for name in data.dtype.names):
        raise SystemExit(f"plot: {path} is short or holds NaN")
    time = (data["time_s"] - data["time_s"][0]) * 1e9

    # Draw phase error, vctl and fine code
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    axes[0].plot(time, data["phase_error_s"] * 1e12, marker=".", linewidth=0.8)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("phase error (ps)")
    axes[1].plot(time, data["vctl_v"] * 1e3, marker=".", linewidth=0.8, color="tab:orange")
    axes[1].set_ylabel("vctl, cycle mean (mV)")
    axes[2].step(time, data["fine_code"], where="post", color="tab:green")
    axes[2].set_ylabel("fine code")
    axes[2].set_xlabel("time from first reference edge (ns)")
    axes[0].set_title(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)
    print(f"plot: wrote {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
