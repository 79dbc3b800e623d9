# Sampler switching points after each decision

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pfd_mismatch  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
# Each skew is decided twice: once after a cycle at the lag end, once after a cycle at the lead end
FAR_PS = 20.0


class SweepError(RuntimeError):
    pass


def pattern(skews, far=FAR_PS):
    """The skew of every cycle: one cycle at the lag end to start, then far, skew, -far, skew for each skew."""
    cycles = [far]
    for skew in skews:
        cycles += [far, skew, -far, skew]
    return cycles


def div_source(cycles, vdd):
    """A PWL div source, each cycle's edge shifted by its skew."""
    points = ["0 0"]
    for index, skew in enumerate(cycles):
        rise = pfd_mismatch.START + pfd_mismatch.APART + index * pfd_mismatch.PERIOD + skew * 1e-12
        fall = rise + pfd_mismatch.HIGH
        for time, level in ((rise, 0), (rise + pfd_mismatch.EDGE, vdd), (fall, vdd), (fall + pfd_mismatch.EDGE, 0)):
            points.append(f"{time:.7e} {level:g}")
    return "vdiv_src div_src 0 pwl(" + " ".join(points) + ")"


def sweep_deck(header, netlist, vdd, cycles, step):
    """The mismatch bench's deck with a fixed sequence of skews in place of its search."""
    text = pfd_mismatch.deck(header, netlist, vdd, step=step)
    text = text[:text.index(".control")]
    text = re.sub(r"(?m)^vdiv_src .*$", lambda _: div_source(cycles, vdd), text)
    stop = pfd_mismatch.START + len(cycles) * pfd_mismatch.PERIOD
    text = re.sub(r"(?m)^\.tran .*$", f".tran {step}p {stop:.6e} 0 {step}p uic", text)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "run",
               "wrdata wave.txt v(ref) v(div) v(up) v(dn) v(early)", ".endc", ".end"]
    return text + "\n".join(control) + "\n"


def decisions(table, count, vdd):
    """(div leads, resolved) of every cycle, read just before the next edge and where ref falls."""
    level = vdd / 2
    leads, resolved = [], []
    for cycle in range(count):
        edge = pfd_mismatch.START + cycle * pfd_mismatch.PERIOD
        late = np.interp(edge + pfd_mismatch.PERIOD - pfd_mismatch.READ_AHEAD, table["time"], table["v(early)"])
        middle = np.interp(edge + pfd_mismatch.HIGH, table["time"], table["v(early)"])
        leads.append(bool(late > level))
        resolved.append(bool(abs(late - level) > 0.3 * vdd and (middle > level) == (late > level)))
    return leads, resolved


def clock_to_output(table, leads, cycles, vdd, far=FAR_PS):
    """Mean delay from the ref edge to early, in ps, where early rises and where it falls in a cycle at a
    window end (skew of far ps or more), so that no decision near the switching point slows it."""
    level = vdd / 2
    reference = pfd_mismatch.cycle_edges(table["time"], table["v(ref)"], level, range(len(leads)))
    delays = {"rise": [], "fall": []}
    for cycle in range(1, len(leads)):
        if leads[cycle] == leads[cycle - 1] or abs(cycles[cycle]) < far:
            continue
        edge = "rise" if leads[cycle] else "fall"
        found = measure.crossings(table["time"], table["v(early)"], level, edge)
        after = found[(found > reference[cycle]) & (found < reference[cycle] + pfd_mismatch.HIGH)]
        if after.size != 1:
            raise SweepError(f"cycle {cycle}: early has {after.size} {edge} edges while ref is high, where one is expected")
        delays[edge].append((after[0] - reference[cycle]) * 1e12)
    if not delays["rise"] or not delays["fall"]:
        raise SweepError("early needs to rise and fall once at least")
    return float(np.mean(delays["rise"])), float(np.mean(delays["fall"]))


def switching_points(skews, pins, leads):
    """The bracket (highest skew read lead, lowest read lag) after a lag and after a lead decision, in ps.

    skews are the set values, pins the skews at the pins of every cycle, leads every cycle's decision.
    Returns {"after_lag": (low, high), "after_lead": (low, high)}; a side with no reading is None.
    """
    if len(pins) != len(leads) or len(pins) != 1 + 4 * len(skews):
        raise SweepError("the run has the wrong number of cycles for its skews")
    found = {}
    for name, offset in (("after_lag", 2), ("after_lead", 4)):
        if any(leads[index * 4 + offset - 1] != (name == "after_lead") for index in range(len(skews))):
            raise SweepError(f"a cycle at the {'lead' if name == 'after_lead' else 'lag'} end read the other side")
        lead_pins = [pins[index * 4 + offset] for index in range(len(skews)) if leads[index * 4 + offset]]
        lag_pins = [pins[index * 4 + offset] for index in range(len(skews)) if not leads[index * 4 + offset]]
        low = max(lead_pins) if lead_pins else None
        high = min(lag_pins) if lag_pins else None
        if low is not None and high is not None and low > high:
            raise SweepError(f"{name}: a skew reads lead above one that reads lag")
        found[name] = (low, high)
    return found


def main():
    parser = argparse.ArgumentParser(description="Sampler decisions after a lag and after a lead decision over a sweep of skew")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--wire", type=float, default=None)
    parser.add_argument("--low", type=float, default=-2.0, help="lowest skew in ps")
    parser.add_argument("--high", type=float, default=4.0, help="highest skew in ps")
    parser.add_argument("--increment", type=float, default=0.5, help="skew step in ps")
    parser.add_argument("--step", type=float, default=pfd_mismatch.STEP_PS, help="largest time step in ps")
    arguments = parser.parse_args()

    corner = dict(spice.corners()[arguments.corner])
    if arguments.temp is not None:
        corner["temp"] = arguments.temp
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("sweep: SIGNOFF_NETLIST names the cells (pfd, bbpd and the kit's INVx1 and INVx2)")
    folder = ROOT / "build" / "sweep" / f"{corner['name']}_{corner['temp']:g}_{arguments.wire or corner['params']['wire']:g}"
    skews = list(np.round(np.arange(arguments.low, arguments.high + 1e-9, arguments.increment), 6))
    cycles = pattern(skews)

    # Run the sequence
    print(f"sweep: {len(skews)} skews at {corner['name']}, {corner['temp']:g} C", flush=True)
    text = sweep_deck(spice.header(corner, arguments.wire), netlist, corner["vdd"], cycles, arguments.step)
    spice.run(text, folder, "sweep", minutes=30)
    table = measure.read_table(folder / "wave.txt", ["time", "v(ref)", "v(div)", "v(up)", "v(dn)", "v(early)"])

    # Read every decision
    pins = pfd_mismatch.cycle_skews(table, len(cycles), corner["vdd"])
    leads, resolved = decisions(table, len(cycles), corner["vdd"])
    for index, skew in enumerate(skews):
        lag, lead = 4 * index + 2, 4 * index + 4
        print(f"sweep: {skew:+.2f} ps, at the pins {pins[lag]:+.2f} ps: after lag {'lead' if leads[lag] else 'lag '}"
              f"{'' if resolved[lag] else ' (slow)'}, after lead {'lead' if leads[lead] else 'lag '}"
              f"{'' if resolved[lead] else ' (slow)'}", flush=True)
    found = switching_points(skews, pins, leads)
    rise, fall = clock_to_output(table, leads, cycles, corner["vdd"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, (low, high) in found.items():
        print(f"{name}_low_ps = {'nan' if low is None else f'{low:.4g}'}")
        print(f"{name}_high_ps = {'nan' if high is None else f'{high:.4g}'}")
    print(f"clk_q_rise_ps = {rise:.4g}")
    print(f"clk_q_fall_ps = {fall:.4g}")
    print(f"unresolved = {resolved.count(False)}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.4g}")


if __name__ == "__main__":
    main()
