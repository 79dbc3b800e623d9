# Closed-loop runs of the model from a preset start

import argparse
import copy
import itertools
import sys
from pathlib import Path

import numpy as np

from . import blocks, parameters as parameter_file
from .integral import IntegralPath
from .network import PERIOD
from .plant import Plant

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

# The transistor loop bench's start: N = 20, fine code 12 LSB below target, vctl at rest, div 100 ps late
LOOP_START = {"ratio": 20, "gain": 0.23, "fine_offset": -12, "ki_start": 4, "phase_error_s": 100e-12}


def resolve(parameters, start):
    """Codes of a start: band and fine from the model's own target unless given, icp from a G target unless given."""
    ratio = int(start.get("ratio", 20))
    if "band" in start:
        band = int(start["band"])
        target = blocks.target_fine(parameters, band, ratio * parameters["reference_hz"])
    else:
        band, target = blocks.target_codes(parameters, ratio)
    if "fine" in start:
        fine = int(start["fine"])
    elif target is None:
        raise ValueError(f"band {band} does not reach N = {ratio}, so a fine offset has no target")
    else:
        fine = int(round(target)) + int(start.get("fine_offset", 0))
    if not 0 <= fine <= 1023:
        raise ValueError(f"the preset fine code {fine} is outside 0 to 1023")
    icp = int(start["icp"]) if "icp" in start else blocks.pump_code_for(parameters, band, float(start.get("gain", 0.23)))
    return {"ratio": ratio, "band": band, "fine": fine, "target": target, "icp": icp,
            "ki_start": int(start.get("ki_start", 4)), "vctl": start.get("vctl"),
            "phase_error_s": float(start.get("phase_error_s", 100e-12))}


def simulate(parameters, start, cycles=75, latency=2):
    """Phase error per reference cycle, with the decisions, fine codes, vctl and frequency."""
    codes = resolve(parameters, start)
    controls = {"bias_en": 1, "osc_en": 1, "pfd_en": 1, "cp_en": 1, "force_up": 0, "force_dn": 0,
                "band": codes["band"], "fine": codes["fine"], "icp": codes["icp"],
                "m": codes["ratio"] >> 2, "a": codes["ratio"] & 3}

    # Place the first divided edge so that the first cycle reads the start's error: a lagging edge comes
    # a little early, because the up pulse speeds the ring while it waits
    wanted = placed = codes["phase_error_s"]
    for _ in range(3):
        plant = Plant(parameters, codes["ratio"])
        plant.preset(codes["vctl"], placed, codes["band"], codes["fine"])
        trial = copy.deepcopy(plant).cycle(controls)["phase_error_s"]
        if not np.isfinite(trial):
            break
        placed += wanted - trial
    path = IntegralPath(codes["fine"], codes["ki_start"], latency)
    rows = []
    for _ in range(cycles):
        result = plant.cycle(controls)
        rows.append((result["phase_error_s"], result["early"], controls["fine"], result["vctl"], result["frequency_hz"]))
        controls["fine"] = path.step(result["early"])
    errors, early, fine, vctl, hertz = map(np.array, zip(*rows))
    return {"phase_error_s": errors, "early": early, "fine": fine, "vctl": vctl, "frequency_hz": hertz, "codes": codes}


def settling(run, window=40):
    """The loop bench's lock test on a model run: (locked, settle time in s from the first edge)."""
    errors = run["phase_error_s"]
    locked, settled = measure.lock(errors, run["early"], window=window)
    return bool(locked), settled * PERIOD


def main():
    parser = argparse.ArgumentParser(description="Closed-loop model runs from the loop bench's start")
    parser.add_argument("parameters", help="parameters.json of a fit")
    parser.add_argument("--cycles", type=int, default=75)
    arguments = parser.parse_args()
    parameters = parameter_file.load(arguments.parameters)

    # Run the loop bench's start
    run = simulate(parameters, LOOP_START, arguments.cycles)
    locked, settle = settling(run)
    codes = run["codes"]
    print(f"run: band {codes['band']}, fine target {codes['target']}, preset {codes['fine']}, pump code {codes['icp']}")
    print(f"run: locked {int(locked)}, settles in {settle * 1e9:.0f} ns, final error {np.mean(run['phase_error_s'][-10:]) * 1e12:.2f} ps")
    for index, error in enumerate(run["phase_error_s"][:20]):
        print(f"  cycle {index:2d}  {error * 1e12:8.2f} ps  fine {run['fine'][index]}")

    # Sweep the start gain, the preset offset and G
    print("run: settling time in ns (- where the run does not lock)")
    gains = (0.20, 0.23, 0.26)
    print("offset ki_start " + " ".join(f"G={gain:.2f}" for gain in gains))
    for offset, ki_start in itertools.product((-12, -8), (2, 3, 4, 5)):
        cells = []
        for gain in gains:
            outcome = simulate(parameters, dict(LOOP_START, gain=gain, fine_offset=offset, ki_start=ki_start), arguments.cycles)
            locked, settle = settling(outcome)
            cells.append(f"{settle * 1e9:6.0f}" if locked else "     -")
        print(f"{offset:6d} {ki_start:8d} " + " ".join(cells))


if __name__ == "__main__":
    main()
