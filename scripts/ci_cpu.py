#!/usr/bin/env python3
# CPU of a sign-off run

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CPU_LINE = re.compile(r"(?m)^cpu_s\s*=\s*(\S+)\s*$")


class SummaryError(RuntimeError):
    pass


def run_cpu(text):
    """CPU seconds that a bench printed last in its log."""
    found = CPU_LINE.findall(text)
    if not found:
        raise SummaryError("no cpu_s line")
    try:
        value = float(found[-1])
    except ValueError:
        raise SummaryError(f"unreadable cpu_s {found[-1]!r}") from None
    if not math.isfinite(value) or value < 0:
        raise SummaryError(f"cpu_s {value} is not a time")
    return value


def collect(folder):
    """Every bench run below a sign-off run's folder: [(phase, bench, corner, cpu_s or the reason it is missing)].

    A run is a command.log at spec/BENCH/CORNER, or at spec/BENCH for a bench without corners. Under
    faults/NAME/ the same layout holds the runs of a planted fault.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise SummaryError(f"{folder} is not a folder")
    runs = []
    for log in sorted(folder.rglob("command.log")):
        parts = log.relative_to(folder).parts
        phase = f"fault {parts[1]}" if parts[0] == "faults" and len(parts) > 2 else "spec"
        try:
            place = parts.index("spec", 2 if phase != "spec" else 0)
        except ValueError:
            continue
        inner = parts[place + 1:-1]
        if len(inner) not in (1, 2):
            raise SummaryError(f"{log} is not a bench run's log")
        bench, corner = inner[0], inner[1] if len(inner) == 2 else "-"
        try:
            cpu = run_cpu(log.read_text(errors="replace"))
        except SummaryError as error:
            cpu = str(error)
        runs.append((phase, bench, corner, cpu))
    if not runs:
        raise SummaryError(f"{folder} holds no bench run")
    return runs


def table(runs):
    """Lines of a table by phase and bench: runs, least and most CPU a run, and the sum."""
    lines = ["| Phase | Bench | Runs | CPU a run (s) | Sum (s) |", "|---|---|---|---|---|"]
    groups = {}
    for phase, bench, _, cpu in runs:
        groups.setdefault((phase, bench), []).append(cpu)
    for (phase, bench), values in groups.items():
        timed = [value for value in values if isinstance(value, float)]
        spread = f"{min(timed):.0f} to {max(timed):.0f}" if timed else "none"
        missing = len(values) - len(timed)
        note = f", {missing} without cpu_s" if missing else ""
        lines.append(f"| {phase} | {bench} | {len(values)}{note} | {spread} | {sum(timed):.0f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of every bench run of one sign-off run")
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "pll")
    arguments = parser.parse_args(argv)

    # Read every run
    try:
        runs = collect(arguments.folder)
    except SummaryError as error:
        print(f"ci_cpu: {error}", file=sys.stderr)
        return 1
    for line in table(runs):
        print(line)

    # Sum, and name every run that printed no time
    missing = [run for run in runs if not isinstance(run[3], float)]
    total = sum(run[3] for run in runs if isinstance(run[3], float))
    longest = max((run for run in runs if isinstance(run[3], float)), key=lambda run: run[3], default=None)
    for phase, bench, corner, reason in missing:
        print(f"ci_cpu: {phase} {bench} {corner}: {reason}")
    if longest:
        print(f"ci_cpu: longest run {longest[1]} at {longest[2]} ({longest[0]}), {longest[3]:.0f} s")
    print(f"runs = {len(runs)}")
    print(f"cpu_sum_s = {total:.0f}")

    # A run without its time leaves the sum short. Say so, but leave the verdict to signoff, which
    # fails or lists the run's rows.
    if missing:
        print(f"ci_cpu: {len(missing)} of {len(runs)} runs printed no CPU time, so the sum leaves them out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
