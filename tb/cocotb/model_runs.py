# Closed-loop runs of the model bench

import os

import cocotb

from harness import DIVN, Bench, Results, load_parameters

RATIOS = range(12, 21)
# Cycles allowed before a run counts as unlocked: twice the cold-start and relock rows
COLD_LIMIT = 2500
RELOCK_LIMIT = 500


def settled(bench, record, ratio):
    return {"ratio": ratio, "band": record.band & bench.band_mask, "icp": record.icp, "fine": record.fine}


class Runs:
    def __init__(self, dut):
        self.bench = Bench(dut, load_parameters())
        self.results = Results()
        self.seed = int(os.environ.get("PLL_SEED", "1"))
        self.locked_at = None
        self.started = set()
        self.unlocked = set()

    async def cold_start(self, ratio):
        """Reset, program and enable at N; lock is timed from the CTRL write. The pump code and band
        after the trim are kept whether or not lock follows."""
        bench = self.bench
        await bench.start(seed=self.seed + ratio)
        enabled = await bench.configure(ratio)

        # A band search that finds no band ends the wait, since lock can't follow
        failed = bench.dut.cal_fail
        locked = await bench.until(lambda record: record.lock or int(failed.value), COLD_LIMIT)
        if locked is not None and not locked.lock:
            locked = None
        trimmed = next((record for record in bench.since(enabled) if record.pfd_en), None)
        entry = {"run": "cold_start", "ratio": ratio, "limit": COLD_LIMIT, "cal_fail": int(failed.value)}
        if trimmed is not None:
            entry["trimmed"] = settled(bench, trimmed, ratio)
        self.add(entry, enabled, locked, ratio)
        self.started.add(ratio)
        if locked is None:
            self.unlocked.add(ratio)

    async def change(self, ratio, run, limit):
        """Write DIVN from lock; lock is timed from the write."""
        bench = self.bench
        before = self.locked_at
        written = await bench.write(DIVN, ratio)
        locked = await bench.until(lambda record: record.lock and record.cycle > written + 2, limit)
        self.add({"run": run, "from": before, "ratio": ratio, "limit": limit}, written, locked, ratio)

    def add(self, entry, start, locked, ratio):
        entry["cycles"] = None if locked is None else locked.cycle - start
        if locked is not None:
            entry["lock"] = settled(self.bench, locked, ratio)
        self.results.add(entry)
        self.locked_at = None if locked is None else ratio
        origin = f"from N {entry['from']} " if "from" in entry else ""
        print(f"{entry['run']} {origin}to N {ratio}: "
              + (f"lock after {entry['cycles']} cycles" if locked else f"no lock in {entry['limit']} cycles"), flush=True)


@cocotb.test()
async def closed_runs(dut):
    """Cold starts at every N, relocks after every change of N by one, and the trim at N = 12 held at 20."""
    runs = Runs(dut)
    ratios = [int(text) for text in os.environ.get("PLL_RATIOS", ",".join(map(str, RATIOS))).split(",")]
    bottom, top = min(ratios), max(ratios)

    # Step N by one from the first cold start up to the top and back down. A relock that fails is
    # followed by a cold start at its own N, so that every step starts from lock.
    await runs.cold_start(bottom)
    steps = list(range(bottom + 1, top + 1)) + list(range(top - 1, bottom - 1, -1))
    previous = bottom
    for ratio in steps:
        if runs.locked_at != previous and previous not in runs.unlocked:
            await runs.cold_start(previous)
        if runs.locked_at == previous:
            await runs.change(ratio, "relock", RELOCK_LIMIT)
        else:
            runs.results.add({"run": "relock", "from": previous, "ratio": ratio, "limit": RELOCK_LIMIT, "cycles": None,
                              "note": "no lock at the start"})
        previous = ratio

    # Trim at the bottom, then jump to the top and back with the pump code held
    if runs.locked_at != bottom and bottom not in runs.unlocked:
        await runs.cold_start(bottom)
    for ratio in (top, bottom):
        if runs.locked_at is None:
            break
        await runs.change(ratio, "jump", COLD_LIMIT)

    for ratio in ratios:
        if ratio not in runs.started:
            await runs.cold_start(ratio)
    runs.results.add({"run": "end"})
