# Cold starts over divider phases

import math
import os

import cocotb

from harness import Bench, Results, load_parameters

# Cycles allowed before a start counts as unlocked, as in the model bench
COLD_LIMIT = 2500
SEARCH, TRIM, ACQUIRE = 2, 3, 4


def listed(name, convert):
    text = os.environ.get(name, "").strip()
    if not text:
        raise RuntimeError(f"{name} lists nothing")
    return [convert(item) for item in text.split(",")]


async def cold_start(bench, ratio, phase, acquire_phase=None):
    """One cold start from a divider phase, with the cycle of every step of the sequence."""
    dut = bench.dut
    await bench.start(seed=1 + ratio, phase=phase, acquire_phase=acquire_phase)
    enabled = await bench.configure(ratio)

    # Follow the sequencer's state and the integral gain at every edge
    events = {}
    states = []
    gain = []
    fine = []

    def watch(record):
        state = int(dut.state_code.value)
        cycle = record.cycle - enabled
        if not states or state != states[-1][1]:
            states.append((cycle, state))
        if state == ACQUIRE:
            gain.append((cycle, int(dut.ki_lock.value)))
            fine.append(int(dut.fine_int.value))
        return record.lock or int(dut.cal_fail.value)

    finished = await bench.until(watch, COLD_LIMIT)
    locked = finished if finished is not None and finished.lock else None

    # First entry into each step, and the last rise of the gain to its lock value
    for cycle, state in states:
        for name, code in (("search", SEARCH), ("trim", TRIM), ("acquire", ACQUIRE)):
            if state == code and name not in events:
                events[name] = cycle
    rises = [cycle for (cycle, level), (_, before) in zip(gain[1:], gain[:-1]) if level and not before]
    if gain and gain[0][1]:
        rises.insert(0, gain[0][0])
    if rises:
        events["gain_locked"] = rises[-1]
    if locked is not None:
        events["lock"] = locked.cycle - enabled

    entry = {"run": "cold_start", "ratio": ratio, "phase": phase, "acquire_phase": acquire_phase, "limit": COLD_LIMIT,
             "cycles": None if locked is None else locked.cycle - enabled, "cal_fail": int(dut.cal_fail.value),
             "events": events, "searches": sum(state == SEARCH for _, state in states),
             "gain_restarts": max(0, len(rises) - 1)}

    # Where acquisition started: the phase and frequency error as the PFD was released
    records = bench.since(enabled)
    start = next((record for record in records if record.pfd_en), None)
    if start is not None:
        reference = ratio * bench.parameters["reference_hz"]
        error = start.phase_error_s
        entry["acquire_phase_ps"] = None if math.isnan(error) else round(error * 1e12, 1)
        entry["acquire_frequency_pct"] = round(100 * (start.frequency_hz / reference - 1), 4)
        entry["trimmed"] = {"band": start.band & bench.band_mask, "icp": start.icp}
        acquiring = [record for record in records if record.cycle >= start.cycle]
        entry["band_steps"] = sum(a.band != b.band for a, b in zip(acquiring[1:], acquiring[:-1]))
        entry["trace"] = {
            "fine": fine,
            "error_ps": [None if math.isnan(record.phase_error_s) else round(record.phase_error_s * 1e12, 1)
                         for record in acquiring],
            "early": [record.early for record in acquiring],
        }
    if locked is not None:
        entry["lock"] = {"band": locked.band & bench.band_mask, "icp": locked.icp, "fine": locked.fine}
    return entry


@cocotb.test()
async def cold_sweep(dut):
    """Cold starts at every listed N from every listed divider phase, each paired with the listed phase at
    which the PFD is released."""
    bench = Bench(dut, load_parameters())
    results = Results()
    ratios = listed("PLL_RATIOS", int)
    phases = listed("PLL_PHASES", float)
    acquire = listed("PLL_ACQUIRE_PHASES", float) if os.environ.get("PLL_ACQUIRE_PHASES") else [None] * len(phases)
    if len(acquire) != len(phases):
        raise RuntimeError("PLL_PHASES and PLL_ACQUIRE_PHASES differ in length")
    for ratio in ratios:
        for phase, acquire_phase in zip(phases, acquire):
            entry = await cold_start(bench, ratio, phase, acquire_phase)
            results.add(entry)
            outcome = f"lock after {entry['cycles']} cycles" if entry["cycles"] is not None else "no lock"
            aligned = "" if acquire_phase is None else f", PFD released at phase {acquire_phase:.4f}"
            print(f"cold start at N {ratio} from phase {phase:.4f}{aligned}: {outcome}", flush=True)
    results.add({"run": "end"})
