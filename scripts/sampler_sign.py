# Sampler sign bench

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "benches" / "bbpd_sign.sp"
# A reading counts only within this share of vdd of the rail that its skew calls for
MARGIN = 0.3
# Each reading of the deck, and whether div leads in its cycle (the second word names the cycle before)
READINGS = {
    "lag_lag_mid": False, "lag_lag_end": False,
    "lead_lag_mid": True, "lead_lag_end": True,
    "lead_lead_mid": True, "lead_lead_end": True,
    "lag_lead_mid": False, "lag_lead_end": False,
}


class BenchError(RuntimeError):
    pass


def sign_errors(measured, vdd, margin=MARGIN):
    """The readings of early that are not within margin * vdd of the rail their skew calls for."""
    if not vdd > 0:
        raise BenchError(f"vdd of {vdd} V")
    wrong = []
    for name, lead in READINGS.items():
        if name not in measured:
            raise BenchError(f"the run printed no {name}")
        level = measured[name]
        if not -0.2 * vdd < level < 1.2 * vdd:
            raise BenchError(f"{name} = {level} V lies outside the supply")
        if (lead and level < (1 - margin) * vdd) or (not lead and level > margin * vdd):
            wrong.append(name)
    return wrong


def skews_ps(measured):
    """The skews at the pins in the +20 and -20 ps cycles, which must have the signs that they were set to."""
    lag, lead = measured.get("sampler_skew_lag_ps"), measured.get("sampler_skew_lead_ps")
    if lag is None or lead is None:
        raise BenchError("the run printed no skew at the pins")
    if not (15 < lag < 25 and -25 < lead < -15):
        raise BenchError(f"skews at the pins of {lag:+.2f} and {lead:+.2f} ps, where +20 and -20 ps were set")
    return lag, lead


def main():
    parser = argparse.ArgumentParser(description="Sign and hold of the sampler's decision at +20 and -20 ps")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--temp", type=float, default=None, help="temperature when run outside signoff")
    arguments = parser.parse_args()

    corner = spice.corner_from_environment() or dict(spice.corners()[arguments.corner])
    if arguments.temp is not None and "SIGNOFF_CORNER" not in os.environ:
        corner["temp"] = arguments.temp
    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    else:
        header = spice.header(corner)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("sampler: SIGNOFF_NETLIST is not set; run this bench through signoff")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sampler" / f"{corner['name']}_{corner['temp']:g}")

    # Run the deck with the corner and the cells
    title, body = DECK.read_text().split("\n", 1)
    deck = f"{title}\n{header.rstrip()}\n.include {netlist}\n{body}"
    print(f"sampler: running {DECK.name} at {corner['name']}, {corner['temp']:g} C", flush=True)
    log = spice.run(deck, folder, "sign", minutes=10)
    measured = spice.measures(log)

    # Judge every reading
    lag, lead = skews_ps(measured)
    wrong = sign_errors(measured, corner["vdd"])
    for name in READINGS:
        print(f"sampler: {name} {measured[name]:.4f} V{' (wrong)' if name in wrong else ''}", flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"sign_errors": len(wrong), "skew_lag_ps": lag, "skew_lead_ps": lead,
               "eval_lead_mv": measured["eval_lead"] * 1e3, "hold_lead_mv": measured["hold_lead"] * 1e3,
               "cpu_s": used.ru_utime + used.ru_stime}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
