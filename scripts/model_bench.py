#!/usr/bin/env python3
# Model bench

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import analysis, blocks, fit, noise, parameters as parameter_file, run  # noqa: E402
import logic_bench  # noqa: E402
import spice  # noqa: E402

# G at the centre of the bandwidth window, as an exact trim would set it
TRIM_GAIN = 0.21


def figures(parameters):
    """What the fit and the model can give before the controller closes the loop around it."""
    dco, pump, network = parameters["dco"], parameters["pump"], parameters["network"]
    top = (1 << dco["band_bits"]) - 1
    band, fine = blocks.target_codes(parameters, 20)
    around = range(max(0, int(fine) - 16), min(1022, int(fine) + 16))
    steps = [blocks.fine_step_share(parameters, band, code) for code in around]
    index = pump["codes"].index(21) if 21 in pump["codes"] else None
    values = {
        "vcm_v": parameters["bias"]["vcm_v"],
        "bias_settle_ns": parameters["bias"]["settle_s"] * 1e9,
        "r_loop_kohm": network["resistance_ohm"] / 1e3,
        "c2_ff": network["capacitance_f"] * 1e15,
        "ripple_pole_mhz": 1 / (2 * np.pi * network["resistance_ohm"] * network["capacitance_f"]) / 1e6,
        "header_tau_ps": network["header_tau_s"] * 1e12,
        "sampler_after_lag_ps": parameters["sampler"]["after_lag_s"] * 1e12,
        "sampler_after_lead_ps": parameters["sampler"]["after_lead_s"] * 1e12,
        "f_band0_fine0_ghz": blocks.frequency(parameters, 0, 0) / 1e9,
        "f_top_fine1023_ghz": blocks.frequency(parameters, top, 1023) / 1e9,
        "dco_check_worst_pct": dco["check"]["worst_pct"],
        "band_5ghz": band,
        "fine_5ghz": fine,
        "fine_lsb_5ghz_pct": float(np.mean(steps)) * 100,
        "fine_step_min_5ghz_pct": float(np.min(steps)) * 100,
        "kvf_5ghz_per_v": blocks.kvf(parameters, band),
        "kvf_min_per_v": min(dco["kvf_per_v"]),
        "kvf_max_per_v": max(dco["kvf_per_v"]),
    }
    if index is not None:
        up, down = pump["up_a"][index], pump["down_a"][index]
        values |= {"icp21_up_ua": up * 1e6, "icp21_down_ua": down * 1e6,
                   "icp21_mismatch_pct": 200 * (up - down) / (up + down),
                   "g_icp21_5ghz": blocks.loop_gain(parameters, 21, band)}

    # Bandwidth and peaking at the code that an exact trim would choose in the 5 GHz band
    code = blocks.pump_code_for(parameters, band, TRIM_GAIN)
    values |= {"icp_g021_5ghz": code, "g_g021_5ghz": blocks.loop_gain(parameters, code, band),
               "bandwidth_g021_mhz": analysis.bandwidth(parameters, code, band) / 1e6,
               "peaking_g021_db": analysis.peaking(parameters, code, band)}

    # The loop bench's start, run on the model
    outcome = run.simulate(parameters, run.LOOP_START, 75)
    locked, settle = run.settling(outcome)
    values |= {"model_locked": int(locked), "model_settle_ns": settle * 1e9,
               "model_final_error_ps": float(np.mean(outcome["phase_error_s"][-10:])) * 1e12,
               "model_icp": outcome["codes"]["icp"]}
    return values


def closed_runs(folder, parameters_path):
    """The controller around the fitted plant in cocotb: cold starts, relocks and the held pump code."""
    results = folder / "closed_runs.jsonl"
    results.unlink(missing_ok=True)
    print("model: closing the controller around the model", flush=True)
    logic_bench.simulate(ROOT, folder / "cocotb", "model_runs",
                         {"PLL_PARAMETERS": str(parameters_path), "PLL_RESULTS": str(results)}, "closed_runs.log")
    return read_runs(results)


def read_runs(path):
    """The run entries of a closed-runs file, which must end with its end marker."""
    try:
        lines = Path(path).read_text().splitlines()
        entries = [json.loads(line) for line in lines]
    except (OSError, json.JSONDecodeError) as error:
        raise logic_bench.BenchError(f"can't read the closed runs: {error}") from None
    if not entries or entries[-1] != {"run": "end"}:
        raise logic_bench.BenchError("the closed runs did not finish")
    runs = entries[:-1]
    for entry in runs:
        if entry.get("run") not in ("cold_start", "relock", "jump") or not isinstance(entry.get("ratio"), int) \
                or not isinstance(entry.get("limit"), int) or not (entry.get("cycles") is None or isinstance(entry["cycles"], int)):
            raise logic_bench.BenchError(f"garbled closed run {entry}")
    return runs


def run_figures(parameters, runs):
    """Cold start and relock times, worst case, and the bandwidth and peaking at every trimmed code and band.

    A run that never locks counts as its limit, which is at least twice the row.
    """
    period = 1 / parameters["reference_hz"]

    def duration(entry):
        return (entry["limit"] if entry["cycles"] is None else entry["cycles"]) * period

    cold = [entry for entry in runs if entry["run"] == "cold_start"]
    relocks = [entry for entry in runs if entry["run"] == "relock"]
    if not cold or not relocks:
        raise logic_bench.BenchError("the closed runs hold no cold start or no relock")
    worst_cold = max(cold, key=duration)
    worst_relock = max(relocks, key=duration)

    # Every pump code and band that a trim set and a run settled on
    settings = set()
    for entry in runs:
        for key in ("trimmed", "lock"):
            if key in entry:
                settings.add((entry[key]["band"], entry[key]["icp"]))
    summary = {
        "cold_start_us": duration(worst_cold) * 1e6,
        "cold_start_worst_n": worst_cold["ratio"],
        "relock_us": duration(worst_relock) * 1e6,
        "relock_worst_from_n": worst_relock["from"],
        "relock_worst_to_n": worst_relock["ratio"],
        "unlocked_runs": sum(entry["cycles"] is None for entry in runs),
        "closed_runs": len(runs),
    }

    # Report no closed loop as a bandwidth of 0 and no peaking, so that both rows fail
    if not settings:
        print("model: no run reached the end of its trim, so no loop closed: bandwidth 0, no peaking", flush=True)
        return summary, (0.0,)
    bandwidths = {setting: analysis.bandwidth(parameters, setting[1], setting[0]) for setting in sorted(settings)}
    peakings = {setting: analysis.peaking(parameters, setting[1], setting[0]) for setting in sorted(settings)}
    low = min(bandwidths, key=bandwidths.get)
    high = max(bandwidths, key=bandwidths.get)
    for (band, code), hertz in bandwidths.items():
        print(f"model: band {band} pump code {code}: bandwidth {hertz / 1e6:.2f} MHz, peaking {peakings[band, code]:.2f} dB")

    return summary | {
        "bandwidth_low_band": low[0],
        "bandwidth_low_icp": low[1],
        "bandwidth_high_band": high[0],
        "bandwidth_high_icp": high[1],
        "peaking_db": max(peakings.values()),
    }, (bandwidths[low] / 1e6, bandwidths[high] / 1e6)


def main():
    parser = argparse.ArgumentParser(description="Block fits and model figures at one corner")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--step", type=float, default=2e-12, help="largest time step of the DCO runs, in s")
    parser.add_argument("--parameters", type=Path, help="parameters.json of an earlier fit, in place of the fit")
    arguments = parser.parse_args()

    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner["name"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if arguments.parameters:
        parameters = parameter_file.load(arguments.parameters)
        parameter_file.save(parameters, folder / "parameters.json")
    elif not header or not netlist:
        raise SystemExit("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this bench through signoff")
    else:
        parameters = fit.fit(header, netlist, folder, corner, arguments.step)

    # Evaluate the model, then close the controller around it
    print("model: fitted, evaluating", flush=True)
    values = figures(parameters)
    try:
        closed, bandwidths = run_figures(parameters, closed_runs(folder, folder / "parameters.json"))
    except (logic_bench.BenchError, OSError) as error:
        raise SystemExit(f"model: {error}") from None
    values |= closed

    # Jitter by source: ring ISF and device noise on transistors, loop shaping and dither on the model
    # Leave jitter_ps unprinted where the loop has no estimate, so that its row alone fails
    if header and netlist:
        runner = fit.Runner(folder, header, netlist)
        try:
            jitter, details = noise.estimate(runner, runner.folder / "cells.spice", parameters, corner)
        except noise.NoiseEstimateError as error:
            print(f"model: no jitter estimate: {error}", flush=True)
        else:
            noise.save(details, folder / "jitter.json")
            for line in noise.table(details):
                print(f"noise: {line}")
            values |= jitter
    else:
        print("model: no jitter estimate, because it simulates the ring and needs the cells' netlist", flush=True)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    values |= {"runs": parameters["runs"], "cpu_s": sum(usage.ru_utime + usage.ru_stime for usage in used)}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    # The bandwidth row judges every value printed under its name, so both ends are printed
    for value in bandwidths:
        print(f"bandwidth_mhz = {value:.6g}")


if __name__ == "__main__":
    main()
