# Forced pump point with the clocks running

import argparse
import os
import resource
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
RESISTOR = 10e3
PERIOD = 4e-9
# The clocks start after the quiet window and run for the rest of the run. The ring starts at 50 ps,
# so the quiet mean is taken over its last 8 ns, in two halves to show that it has settled.
QUIET = 14e-9
QUIET_WINDOW = 8e-9
CYCLES = 6
# Breakpoints kept off whole picoseconds, so that no edge lands within rounding of a 1 ps time point
START = QUIET + 3.37e-12
EDGE = 20.3e-12
HIGH = PERIOD / 2 - 20.59e-12
WINDOW = 3 * PERIOD


class ForcedError(ValueError):
    pass


def deck(header, netlist, code=6, skew=150e-12, direction="up", band=16, fine=512):
    """The pump forced at a code with the PFD disabled, the ring running on vctl, and ref and div quiet
    until QUIET, then at 250 MHz with div behind ref by skew."""
    if direction not in ("up", "down"):
        raise ForcedError(f"direction is up or down, not {direction!r}")
    stop = START + CYCLES * PERIOD
    blocks = ["bias", "pfd", "cp", "bbpd", "dco"]
    lines = ["Forced pump point with the PFD disabled", header.rstrip()]
    lines += [f".include {netlist}"] if netlist else [f".include {ROOT / 'circuits' / f'{name}.sp'}" for name in blocks]

    # Kit-sized inverters for the drivers and loads
    lines += [".subckt inverter in out vdd vss", "Nmp out in vdd vdd pmos_rvt l=20n nfin=3",
              "Nmn out in vss vss nmos_rvt l=20n nfin=3", ".ends inverter",
              ".subckt inverter2 in out vdd vss", "Nmp out in vdd vdd pmos_rvt l=20n nfin=6",
              "Nmn out in vss vss nmos_rvt l=20n nfin=6", ".ends inverter2"]
    lines += ["Vdd vdd 0 {vdd}", "Vdd_drive vdd_drive 0 {vdd}", "Vhigh high 0 {vdd}", "Vlow low 0 0"]

    # Clocks through 200 Ohm and two inverters, as the reference reaches the PLL
    for name, delay in (("ref", 0.0), ("div", skew)):
        lines.append(f"V{name}_source {name}_source 0 pulse(0 {{vdd}} {START + delay:.6e} {EDGE:.4e} {EDGE:.4e} "
                     f"{HIGH:.6e} {PERIOD:.6e})")
        lines += [f"R{name} {name}_source {name}_a 200", f"X{name}_1 {name}_a {name}_b vdd_drive 0 inverter",
                  f"X{name}_2 {name}_b {name} vdd_drive 0 inverter2"]

    # Static controls through 1 kOhm
    levels = {"en": 1, "pfd_en": 0, "force_up": direction == "up", "force_dn": direction == "down"}
    levels |= {f"icp{bit}": (code >> bit) & 1 for bit in range(6)}
    levels |= {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    levels |= spice.fine_levels(fine)
    for name, level in levels.items():
        lines.append(f"R{name} {'high' if level else 'low'} {name} 1k")
    # The ring starts from a kick on its enable
    lines.append("Vosc_en osc_en 0 pwl(0 0 50.3p 0 70.6p {vdd})")

    # Blocks
    lines.append("Xbias en vbn vcm vdd 0 bias")
    lines.append("Xpfd ref div pfd_en up upb dn dnb vdd 0 pfd")
    lines.append("Xbbpd ref div early vdd 0 bbpd")
    lines.append("Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd 0 cp")
    fine_ports = " ".join(spice.FINE_PORTS)
    lines.append(f"Xdco vctl band4 band3 band2 band1 band0 {fine_ports} osc_en ring vdd 0 dco")
    lines += ["Xload_ring ring ring_load vdd 0 inverter", "Xload_early early early_load vdd 0 inverter"]

    # Means over the last three cycles of each window
    # A 10 GOhm shunt on every node lets the operating point converge with the cascode source of an
    # open DAC bit floating; it leaks 40 pA at most
    lines += [".options method=trap rshunt=1e10", f".tran 1p {stop:.6e} 0 1p"]
    windows = {"quiet": (QUIET - QUIET_WINDOW, QUIET), "running": (stop - WINDOW, stop),
               "quiet_first": (QUIET - QUIET_WINDOW, QUIET - QUIET_WINDOW / 2), "quiet_last": (QUIET - QUIET_WINDOW / 2, QUIET)}
    for label, (begin, end) in windows.items():
        lines += [f".meas tran vctl_{label}_v avg v(vctl) from={begin:.6e} to={end:.6e}",
                  f".meas tran vcm_{label}_v avg v(vcm) from={begin:.6e} to={end:.6e}"]
    lines += [f".meas tran up_peak_v max v(up) from={START:.6e} to={stop:.6e}",
              f".meas tran dn_peak_v max v(dn) from={START:.6e} to={stop:.6e}",
              f".meas tran vctl_ripple_v pp v(vctl) from={stop - WINDOW:.6e} to={stop:.6e}",
              f".meas tran skew_s trig v(ref) val={{vdd/2}} rise=2 targ v(div) val={{vdd/2}} rise=2",
              ".meas tran rfactor_value param='rfactor'", ".end"]
    return "\n".join(lines) + "\n"


def judge(found, direction="up"):
    """Forced current in each window, from the loop resistor, and its change when the clocks run.

    The pump sinks when forced up, so vctl settles below vcm, and the current is then positive.
    """
    names = ["vctl_quiet_v", "vcm_quiet_v", "vctl_running_v", "vcm_running_v", "vctl_quiet_first_v", "vctl_quiet_last_v",
             "rfactor_value"]
    missing = [name for name in names if name not in found]
    if missing:
        raise ForcedError(f"the run lacks {', '.join(missing)}")
    sign = 1 if direction == "up" else -1
    resistor = RESISTOR * found["rfactor_value"]
    quiet = sign * (found["vcm_quiet_v"] - found["vctl_quiet_v"]) / resistor
    running = sign * (found["vcm_running_v"] - found["vctl_running_v"]) / resistor
    if not quiet > 0:
        raise ForcedError(f"forced {direction}, the pump moved vctl the wrong way ({quiet * 1e6:.3g} uA)")
    return {"forced_quiet_ua": quiet * 1e6, "forced_running_ua": running * 1e6,
            "forced_change_pct": 100 * (running / quiet - 1),
            "vctl_shift_mv": 1e3 * (found["vctl_running_v"] - found["vctl_quiet_v"]),
            "quiet_drift_mv": 1e3 * (found["vctl_quiet_last_v"] - found["vctl_quiet_first_v"])}


def main():
    parser = argparse.ArgumentParser(description="Forced pump point with ref and div running and the PFD disabled")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float, help="wire load factor when run outside signoff")
    parser.add_argument("--code", type=int, default=6)
    parser.add_argument("--direction", default="up", choices=["up", "down"])
    parser.add_argument("--skew", type=float, default=150e-12, help="delay of div behind ref, in seconds")
    arguments = parser.parse_args()

    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    wire = arguments.wire if arguments.wire is not None else corner["params"]["wire"]
    folder = Path(os.environ.get("SIGNOFF_DIR") or
                  ROOT / "build" / "forced_point" / f"{corner['name']}_wire{wire:g}_{arguments.direction}")
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if "SIGNOFF_HEADER" in os.environ else spice.header(corner, wire)
    started = clock.time()

    # Run the forced point
    print(f"forced_point: code {arguments.code} forced {arguments.direction} at {corner['name']}, wire {wire:g}", flush=True)
    text = deck(header, os.environ.get("SIGNOFF_NETLIST"), arguments.code, arguments.skew, arguments.direction)
    found = spice.measures(spice.run(text, folder, "forced", minutes=30))

    # Compare the windows
    figures = judge(found, arguments.direction)
    figures |= {"up_peak_mv": 1e3 * found["up_peak_v"], "dn_peak_mv": 1e3 * found["dn_peak_v"],
                "vctl_ripple_mv": 1e3 * found["vctl_ripple_v"], "skew_ps": 1e12 * found["skew_s"]}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures |= {"cpu_s": used.ru_utime + used.ru_stime, "wall_s": clock.time() - started}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
