#!/usr/bin/env python3
"""Bring the PLL up through its registers, with the controller in Icarus around the loop model."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

FIELDS = (("lock", 0), ("lol", 1), ("cal_done", 2), ("cal_fail", 3), ("fine_sat", 4))


def report(steps, period_s=4e-9):
    """Printable lines for each step of a session."""
    lines = []
    for step in steps:
        registers = step["registers"]
        status = registers["STATUS"]
        flags = ", ".join(f"{name} {status >> bit & 1}" for name, bit in FIELDS)
        took = f"{step['cycles']} cycles ({step['cycles'] * period_s * 1e6:.2f} us)" if step["cycles"] is not None \
            else "not locked"
        lines += [f"N {step['ratio']}: {took}",
                  f"  STATUS 0x{status:08x}: state {registers['state']}, {flags}",
                  f"  BAND {registers['BAND']}, FINE {registers['FINE']}, ICP {registers['ICP']}",
                  f"  COUNT {registers['COUNT']}, TRIMUP {registers['TRIMUP']}, TRIMDN {registers['TRIMDN']}",
                  f"  CTRL 0x{registers['CTRL']:x}, DIVN {registers['DIVN']}, CALCFG 0x{registers['CALCFG']:08x}, "
                  f"LOOPCFG 0x{registers['LOOPCFG']:08x}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ratios", type=int, nargs="+", help="N to start at, then each N to write in turn")
    parser.add_argument("--fit", type=Path, default=ROOT / logic_bench.FIT, help="parameters.json of a fit")
    parser.add_argument("--band-step", type=int, help="CALCFG band step in fine LSBs (default: from the fit)")
    parser.add_argument("--no-auto-recal", action="store_true", help="leave CTRL.auto_recal clear")
    parser.add_argument("--lock-cycles", type=int, default=2500, help="reference cycles to wait for lock")
    parser.add_argument("--seed", type=int, default=1, help="divider phase at the start")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bringup", help="run folder")
    arguments = parser.parse_args(argv)

    folder = arguments.out.resolve()
    results = folder / "session.json"
    environment = {"PLL_PARAMETERS": str(arguments.fit.resolve()), "PLL_RESULTS": str(results),
                   "PLL_RATIOS": ",".join(map(str, arguments.ratios)), "PLL_LOCK_CYCLES": str(arguments.lock_cycles),
                   "PLL_AUTO_RECAL": "0" if arguments.no_auto_recal else "1", "PLL_SEED": str(arguments.seed)}
    if arguments.band_step is not None:
        environment["PLL_BAND_STEP"] = str(arguments.band_step)
    try:
        if not arguments.fit.is_file():
            raise logic_bench.BenchError(f"the fit {arguments.fit} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        results.unlink(missing_ok=True)
        logic_bench.simulate(ROOT, folder, "bringup_session", environment, "session.log")
        session = json.loads(results.read_text())
    except (logic_bench.BenchError, OSError, json.JSONDecodeError) as error:
        print(f"bringup: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(session["steps"])))
    if session.get("error"):
        print(f"bringup: {session['error']}", file=sys.stderr)
        return 1
    locked = len(session["steps"]) == len(arguments.ratios) and all(step["cycles"] is not None
                                                                     for step in session["steps"])
    return 0 if locked else 2


if __name__ == "__main__":
    sys.exit(main())
