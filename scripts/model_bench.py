#!/usr/bin/env python3
# Model bench

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import analysis, blocks, fit, run  # noqa: E402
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


def main():
    parser = argparse.ArgumentParser(description="Block fits and model figures at one corner")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--step", type=float, default=2e-12, help="largest time step of the DCO runs, in s")
    arguments = parser.parse_args()

    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner["name"])
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this bench through signoff")

    # Fit the blocks, then evaluate the model
    parameters = fit.fit(header, netlist, folder, corner, arguments.step)
    print("model: fitted, evaluating", flush=True)
    values = figures(parameters)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    values |= {"runs": parameters["runs"], "cpu_s": sum(usage.ru_utime + usage.ru_stime for usage in used)}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
