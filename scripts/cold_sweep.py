#!/usr/bin/env python3
"""Cold starts of the controller around the model at every N from a set of divider phases, over several fits."""

import argparse
import concurrent.futures
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
import logic_bench  # noqa: E402
from model import analysis, parameters as parameter_file  # noqa: E402

MODULE = "cold_starts"
REFERENCE_PERIOD_US = 0.004
ROW_US = 5.0
# Bins of the phase at which acquisition starts, to show that the sweep covers the reference period
PHASE_BINS = 16
SEGMENTS = ("bias", "search", "trim", "acquisition", "window")


class SweepError(RuntimeError):
    pass


def phases(count):
    """count divider phases spread evenly over one divided cycle."""
    if count < 1:
        raise SweepError(f"a sweep needs at least one phase, not {count}")
    return [index / count for index in range(count)]


def stride(count):
    """Step of the acquisition phase from one start to the next: the integer nearest count / golden ratio
    squared that shares no factor with count, so that the pairs spread over both phases (a rank-1 lattice)."""
    step = max(1, round(count * 0.381966))
    while math.gcd(step, count) != 1:
        step += 1
    return step


def phase_pairs(count):
    """(initial divider phase, phase at the PFD's release) of each start: both run over count even steps."""
    initial = phases(count)
    step = stride(count)
    return [(phase, initial[index * step % count]) for index, phase in enumerate(initial)]


def ratios(text):
    """'12-20' or '12,16,20' as a list of N."""
    try:
        if "-" in text:
            low, high = (int(part) for part in text.split("-"))
            values = list(range(low, high + 1))
        else:
            values = [int(part) for part in text.split(",")]
    except ValueError:
        raise SweepError(f"can't read the ratios {text!r}") from None
    if not values or any(not 12 <= value <= 20 for value in values):
        raise SweepError(f"the ratios {text!r} must lie within 12 to 20")
    return values


def read_starts(path):
    """The cold starts of one worker's results file, which must end with its end marker."""
    try:
        entries = [json.loads(line) for line in Path(path).read_text().splitlines()]
    except (OSError, json.JSONDecodeError) as error:
        raise SweepError(f"can't read the cold starts in {path}: {error}") from None
    if not entries or entries[-1] != {"run": "end"}:
        raise SweepError(f"the cold starts in {path} did not finish")
    starts = entries[:-1]
    for entry in starts:
        if not isinstance(entry, dict) or entry.get("run") != "cold_start" \
                or not isinstance(entry.get("ratio"), int) or not isinstance(entry.get("limit"), int) \
                or not isinstance(entry.get("phase"), (int, float)) or not 0 <= entry["phase"] < 1 \
                or not (entry.get("acquire_phase") is None or isinstance(entry["acquire_phase"], (int, float))
                        and 0 <= entry["acquire_phase"] < 1) \
                or not (entry.get("cycles") is None or isinstance(entry["cycles"], int)) \
                or not isinstance(entry.get("events"), dict):
            raise SweepError(f"garbled cold start in {path}: {str(entry)[:200]}")
        if entry["cycles"] is not None and entry["events"].get("lock") != entry["cycles"]:
            raise SweepError(f"cold start at N {entry['ratio']} phase {entry['phase']} has no lock event at its end")
    return starts


def duration_cycles(entry):
    """A start without lock counts as its limit, as in the model bench."""
    return entry["limit"] if entry["cycles"] is None else entry["cycles"]


def segments(entry):
    """Cycles spent in bias wait, band search, trim, acquisition (until the gain last reached its lock value)
    and the lock window, for a start that locked; None otherwise."""
    events = entry["events"]
    order = ["search", "trim", "acquire", "gain_locked", "lock"]
    if entry["cycles"] is None or any(name not in events for name in order):
        return None
    times = [0] + [events[name] for name in order]
    parts = [later - earlier for earlier, later in zip(times[:-1], times[1:])]
    if any(part < 0 for part in parts):
        raise SweepError(f"cold start at N {entry['ratio']} phase {entry['phase']} has its steps out of order")
    return dict(zip(SEGMENTS, parts))


def percentile(values, share):
    """Nearest-rank percentile of a list of numbers."""
    ordered = sorted(values)
    return ordered[max(0, math.ceil(share * len(ordered)) - 1)]


def summarise(starts):
    """Worst start, distribution, the split of time over the steps, and the coverage of acquisition phases."""
    if not starts:
        raise SweepError("no cold start to summarise")
    worst = max(starts, key=lambda entry: (duration_cycles(entry), -entry["ratio"], -entry["phase"],
                                           -(entry.get("acquire_phase") or 0)))
    times = [duration_cycles(entry) for entry in starts]
    row_cycles = round(ROW_US / REFERENCE_PERIOD_US)
    summary = {
        "starts": len(starts),
        "unlocked": sum(entry["cycles"] is None for entry in starts),
        "over_row": sum(time > row_cycles for time in times),
        "worst_us": duration_cycles(worst) * REFERENCE_PERIOD_US,
        "worst_cycles": duration_cycles(worst),
        "worst_n": worst["ratio"],
        "worst_phase": worst["phase"],
        "worst_acquire_phase": worst.get("acquire_phase"),
        "median_cycles": percentile(times, 0.5),
        "p90_cycles": percentile(times, 0.9),
        "best_cycles": min(times),
    }
    split = segments(worst)
    if split is not None:
        summary["worst_split"] = split

    # The slowest start that locked, which an unlocked one would hide
    locked = [entry for entry in starts if entry["cycles"] is not None]
    if locked:
        slowest = max(locked, key=lambda entry: (entry["cycles"], -entry["ratio"], -entry["phase"],
                                                 -(entry.get("acquire_phase") or 0)))
        summary |= {"worst_locked_cycles": slowest["cycles"], "worst_locked_n": slowest["ratio"],
                    "worst_locked_phase": slowest["phase"], "worst_locked_acquire_phase": slowest.get("acquire_phase")}
    summary["worst_by_n"] = {str(ratio): max(duration_cycles(entry) for entry in starts if entry["ratio"] == ratio)
                             for ratio in sorted({entry["ratio"] for entry in starts})}

    # Range of each step over the starts that locked
    splits = [part for part in map(segments, starts) if part is not None]
    if splits:
        summary["split_range"] = {name: [min(part[name] for part in splits), max(part[name] for part in splits)]
                                  for name in SEGMENTS}

    # Phase of the divided edge against the reference edge as the PFD was released
    found = [entry["acquire_phase_ps"] for entry in starts if entry.get("acquire_phase_ps") is not None]
    if found:
        period_ps = REFERENCE_PERIOD_US * 1e6
        counts = [0] * PHASE_BINS
        for value in found:
            counts[min(PHASE_BINS - 1, max(0, int((value + period_ps / 2) / period_ps * PHASE_BINS)))] += 1
        summary["acquire_phase_bins"] = counts
    return summary


def trim_loops(parameters, starts):
    """Bandwidth and peaking at every band and pump code that a trim set over the starts."""
    settings = sorted({(entry["trimmed"]["band"], entry["trimmed"]["icp"])
                       for entry in starts if "trimmed" in entry})
    if not settings:
        return {}
    bandwidths = [analysis.bandwidth(parameters, icp, band) / 1e6 for band, icp in settings]
    peakings = [analysis.peaking(parameters, icp, band) for band, icp in settings]
    codes = [icp for _, icp in settings]
    return {"trim_settings": len(settings), "trim_bandwidth_mhz": [min(bandwidths), max(bandwidths)],
            "trim_peaking_db": max(peakings), "trim_icp": [min(codes), max(codes)]}


def worker(fit, ratio, count, folder, aligned=True):
    """One N on one fit, in its own run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "starts.jsonl"
    results.unlink(missing_ok=True)
    pairs = phase_pairs(count)
    environment = {"PLL_PARAMETERS": str(fit), "PLL_RESULTS": str(results), "PLL_RATIOS": str(ratio),
                   "PLL_PHASES": ",".join(f"{initial:.6f}" for initial, _ in pairs)}
    if aligned:
        environment["PLL_ACQUIRE_PHASES"] = ",".join(f"{acquire:.6f}" for _, acquire in pairs)
    logic_bench.simulate(ROOT, folder, MODULE, environment, "starts.log")
    starts = read_starts(results)
    if len(starts) != count:
        raise SweepError(f"{results} holds {len(starts)} starts, not {count}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    (folder / "cpu.json").write_text(json.dumps({"cpu_s": sum(usage.ru_utime + usage.ru_stime for usage in used)}))


def run_worker(fit, ratio, count, folder, aligned=True):
    """The worker as its own process, so that each has one simulator and one run folder."""
    command = [sys.executable, str(Path(__file__).resolve()), "--worker", "--fit", f"worker={fit}",
               "--ratios", str(ratio), "--phases", str(count), "--out", str(folder)]
    if not aligned:
        command.append("--initial-only")
    with (folder.parent / f"{folder.name}.log").open("w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


def parse_fits(items):
    fits = {}
    for item in items:
        label, _, path = item.partition("=")
        if not label or not path:
            raise SweepError(f"a fit is given as LABEL=PATH, not {item!r}")
        if not Path(path).is_file():
            raise SweepError(f"the fit {path} for {label} is missing")
        fits[label] = Path(path).resolve()
    if not fits:
        raise SweepError("no fit given")
    return fits


def report(label, summary, cpu):
    split = summary.get("worst_split")
    print(f"cold_sweep: {label}: {summary['starts']} starts, worst {summary['worst_us']:.3f} us "
          f"({summary['worst_cycles']} cycles) at N {summary['worst_n']} phase {summary['worst_phase']:.4f}"
          + ("" if summary["worst_acquire_phase"] is None else f" released at {summary['worst_acquire_phase']:.4f}")
          + f", "
          f"median {summary['median_cycles']}, 90% {summary['p90_cycles']}, best {summary['best_cycles']} cycles, "
          f"{summary['over_row']} over {ROW_US:g} us, {summary['unlocked']} unlocked, cpu {cpu:.0f} s", flush=True)
    if split:
        steps = ", ".join(f"{name} {split[name]}" for name in SEGMENTS)
        print(f"cold_sweep: {label}: worst start {steps}", flush=True)
    if "trim_bandwidth_mhz" in summary:
        low, high = summary["trim_bandwidth_mhz"]
        print(f"cold_sweep: {label}: {summary['trim_settings']} trimmed settings, pump codes "
              f"{summary['trim_icp'][0]} to {summary['trim_icp'][1]}, bandwidth {low:.2f} to {high:.2f} MHz, "
              f"peaking {summary['trim_peaking_db']:.2f} dB", flush=True)
    if summary["unlocked"] and "worst_locked_cycles" in summary:
        print(f"cold_sweep: {label}: slowest start that locked {summary['worst_locked_cycles']} cycles at "
              f"N {summary['worst_locked_n']} phase {summary['worst_locked_phase']:.4f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", action="append", default=[], help="LABEL=parameters.json of a fit, repeatable")
    parser.add_argument("--phases", type=int, default=32, help="divider phases a N")
    parser.add_argument("--ratios", default="12-20", help="N as 12-20 or 12,16,20")
    parser.add_argument("--jobs", type=int, default=3, help="workers at once, one simulator each")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cold-sweep", help="run folder")
    parser.add_argument("--initial-only", action="store_true",
                        help="leave the divider where the calibration brings it, not placed at the PFD's release")
    parser.add_argument("--summary-only", action="store_true", help="summarise the results already in --out")
    parser.add_argument("--worker", action="store_true", help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)

    try:
        fits = parse_fits(arguments.fit)
        values = ratios(arguments.ratios)
        phases(arguments.phases)
        if arguments.worker:
            worker(fits["worker"], values[0], arguments.phases, arguments.out.resolve(), not arguments.initial_only)
            return 0
    except (SweepError, logic_bench.BenchError, OSError, KeyError) as error:
        print(f"cold_sweep: {error}", file=sys.stderr)
        return 1

    # One worker a fit and N, at most jobs at once
    out = arguments.out.resolve()
    units = [] if arguments.summary_only else [(label, ratio, out / label / f"n{ratio}") for label in fits
                                               for ratio in values]
    for _, _, folder in units:
        folder.mkdir(parents=True, exist_ok=True)
    if units:
        print(f"cold_sweep: {len(units)} workers of {arguments.phases} phases, {arguments.jobs} at once", flush=True)
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_worker, fits[label], ratio, arguments.phases, folder, not arguments.initial_only):
                   (label, ratio, folder)
                   for label, ratio, folder in units}
        for future in concurrent.futures.as_completed(futures):
            label, ratio, folder = futures[future]
            code = future.result()
            print(f"cold_sweep: {label} N {ratio}: " + ("done" if code == 0 else f"failed, see {folder}.log"),
                  flush=True)
            if code != 0:
                failed.append((label, ratio))

    # Summarise each fit from its workers' files
    summaries = {}
    for label in fits:
        try:
            starts = [entry for ratio in values for entry in read_starts(out / label / f"n{ratio}" / "starts.jsonl")]
            cpu = sum(json.loads((out / label / f"n{ratio}" / "cpu.json").read_text())["cpu_s"] for ratio in values)
        except (SweepError, OSError, json.JSONDecodeError, KeyError) as error:
            print(f"cold_sweep: {label}: {error}", file=sys.stderr)
            failed.append((label, None))
            continue
        summaries[label] = summarise(starts) | {"cpu_s": cpu, "fit": str(fits[label]),
                                                "phases": len(starts) // len(values)}
        summaries[label] |= trim_loops(parameter_file.load(fits[label]), starts)
        report(label, summaries[label], cpu)
    (out / "summary.json").write_text(json.dumps(summaries, indent=1) + "\n")
    if failed:
        print(f"cold_sweep: {len(failed)} workers or fits failed", file=sys.stderr)
        return 1
    worst = max(summaries.values(), key=lambda summary: summary["worst_us"])
    print(f"cold_start_worst_us = {worst['worst_us']:.6g}")
    print(f"cpu_s = {sum(summary['cpu_s'] for summary in summaries.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
