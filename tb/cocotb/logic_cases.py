# Logic bench cases around the model

import functools
import math
import traceback

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

import variants
from harness import (DIVN, STATE_NAMES, TRIMDN, TRIMUP, Bench, Results,
                     band_step_lsb, load_parameters, mean_frequency)
from model import blocks

# Cycles allowed for each wait. A cold start is budgeted at 1250 (5 us), a relock at 250 (1 us).
COLD_LIMIT = 2000
RELOCK_LIMIT = 1000
# Frequency over the 64 cycles after lock, and the mean phase error there
FREQUENCY_TOLERANCE = 1e-4
PHASE_TOLERANCE_S = 15e-12


class Checks:
    """Named checks of one case, printed as they are made."""

    def __init__(self, name):
        self.name = name
        self.items = []

    def __call__(self, what, passed, detail=""):
        passed = bool(passed)
        self.items.append({"check": what, "passed": passed, "detail": detail})
        print(f"  {self.name}: {'pass' if passed else 'FAIL'}  {what}{'  (' + detail + ')' if detail else ''}",
              flush=True)
        return passed

    @property
    def passed(self):
        return bool(self.items) and all(item["passed"] for item in self.items)


def case(checks):
    """A logic bench case: checks states what it checks. The case passes when every check passes."""
    def wrap(body):
        @cocotb.test()
        @functools.wraps(body)
        async def run(dut):
            name = body.__name__
            print(f"case {name}: {checks}", flush=True)
            record = Checks(name)
            error = None
            try:
                await body(dut, record)
            except Exception as exception:  # a crash is a failed case, with its cause printed
                error = f"{type(exception).__name__}: {exception}"
                traceback.print_exc()
                record("ran to the end", False, error)
            passed = record.passed
            print(f"case {name}: {'pass' if passed else 'fail'}", flush=True)
            Results().add({"case": name, "checks": checks, "passed": passed, "items": record.items, "error": error})
            assert passed, f"case {name} failed"
        return run
    return wrap


async def cold_start(bench, check, ratio, limit=COLD_LIMIT):
    """Program and enable as software does, then wait for lock and judge it. Returns the lock record."""
    enabled = await bench.configure(ratio)
    locked = await bench.until(lambda record: record.lock, limit)
    if not check(f"lock declared at N = {ratio} within {limit} cycles", locked is not None):
        return None
    cycles = locked.cycle - enabled
    early_oe = [record.cycle for record in bench.since(enabled) if record.oe and record.cycle < locked.cycle]
    check("oe low until lock is declared", not early_oe, f"lock after {cycles} cycles"
          + (f", oe high at cycle {early_oe[0] - enabled}" if early_oe else ""))
    await judge_lock(bench, check, ratio, locked)
    return locked


async def judge_lock(bench, check, ratio, locked):
    """oe follows lock, the ring runs at N f_ref and the phase error is small over the next 64 cycles."""
    await bench.cycles(66)
    after = [record for record in bench.since(locked.cycle + 1)][:64]
    check("oe raised one cycle after lock", after[0].oe == 1 and all(record.oe for record in after))
    hertz = mean_frequency(after)
    wanted = ratio * bench.parameters["reference_hz"]
    check(f"ring at {ratio} x f_ref", abs(hertz / wanted - 1) < FREQUENCY_TOLERANCE,
          f"{(hertz / wanted - 1) * 1e6:+.1f} ppm")
    errors = [record.phase_error_s for record in after]
    mean = sum(errors) / len(errors)
    check("mean phase error within 15 ps", math.isfinite(mean) and abs(mean) < PHASE_TOLERANCE_S,
          f"{mean * 1e12:+.2f} ps")
    band = locked.band & bench.band_mask
    check(f"band {locked.band} reaches the target", blocks.target_fine(bench.parameters, band, wanted) is not None)
    status = await bench.status()
    check("STATUS reads locked with cal_done and no lol", status["state"] == 5 and status["lock"]
          and status["cal_done"] and not status["lol"] and not status["cal_fail"],
          f"state {STATE_NAMES.get(status['state'], status['state'])}, lol {status['lol']}")


async def relock(bench, check, ratio, limit=RELOCK_LIMIT, watch=None):
    """Write DIVN and wait until lock is declared again, showing each record to watch. Returns (write cycle,
    lock record)."""
    written = await bench.write(DIVN, ratio)

    def relocked(record):
        if watch is not None:
            watch(record)
        return record.lock and record.cycle > written + 1

    locked = await bench.until(relocked, limit)
    check(f"lock declared again at N = {ratio} within {limit} cycles", locked is not None,
          f"after {locked.cycle - written} cycles" if locked else "")
    return written, locked


def seen(records, predicate):
    return any(predicate(record) for record in records)


def first(records, predicate):
    return next((record for record in records if predicate(record)), None)


@case("cold start at N = 12: lock declared, oe low until then, ring at N f_ref, STATUS locked")
async def cold_start_n12(dut, check):
    bench = Bench(dut, load_parameters(), seed=12)
    await bench.start()
    await cold_start(bench, check, 12)


@case("cold start at N = 16: lock declared, oe low until then, ring at N f_ref, STATUS locked")
async def cold_start_n16(dut, check):
    bench = Bench(dut, load_parameters(), seed=16)
    await bench.start()
    await cold_start(bench, check, 16)


@case("cold start at N = 20: lock declared, oe low until then, ring at N f_ref, STATUS locked")
async def cold_start_n20(dut, check):
    bench = Bench(dut, load_parameters(), seed=20)
    await bench.start()
    await cold_start(bench, check, 20)


@case("N from 16 to 17 and back in lock with auto_recal: no loss of lock, no recalibration, oe and pump code held (DR-07)")
async def ratio_step(dut, check):
    bench = Bench(dut, load_parameters(), seed=3)
    await bench.start()
    locked = await cold_start(bench, check, 16)
    if locked is None:
        return
    code = locked.icp
    for ratio in (17, 16):
        written, again = await relock(bench, check, ratio)
        if again is None:
            return
        between = [record for record in bench.since(written) if record.cycle <= again.cycle]
        check("no recalibration and pump code held", all(record.pfd_en and record.icp == code for record in between))
        check("oe held high", all(record.oe for record in between))
        await judge_lock(bench, check, ratio, again)


@case("DIVN written in the middle of the band search: the search restarts and the calibration ends locked at the new N (DR-08)")
async def divn_in_search(dut, check):
    bench = Bench(dut, load_parameters(), seed=4)
    await bench.start()
    enabled = await bench.configure(16)
    searching = await bench.until(lambda record: record.osc_en, 100)
    await bench.cycles(200)
    check("still in the band search at the write", not seen(bench.since(searching.cycle), lambda record: record.cp_en))
    written = await bench.write(DIVN, 19)
    await bench.cycles(3)
    restart = first(bench.since(written), lambda record: record.band == 16 and not record.cp_en)
    check("the band search restarts from band 16", restart is not None)
    locked = await bench.until(lambda record: record.lock, COLD_LIMIT)
    if not check("lock declared at N = 19", locked is not None):
        return
    after = [record for record in bench.since(written) if record.cycle < locked.cycle]
    check("a whole trim follows the restarted search", seen(after, lambda record: record.force_up)
          and seen(after, lambda record: record.force_dn), f"lock {locked.cycle - enabled} cycles after enable")
    check("oe low until lock", not seen(after, lambda record: record.oe))
    await judge_lock(bench, check, 19, locked)


@case("DIVN written between the two trim points: the calibration restarts at the new N and trims as a clean start does (DR-08)")
async def divn_in_trim(dut, check):
    parameters = load_parameters()
    bench = Bench(dut, parameters, seed=5)
    await bench.start()
    locked = await cold_start(bench, check, 15)
    if locked is None:
        return
    clean = locked.icp
    clean_counts = (await bench.read(TRIMUP), await bench.read(TRIMDN))

    await bench.start()
    await bench.configure(16)
    down = await bench.until(lambda record: record.force_dn, COLD_LIMIT)
    if not check("the trim's down point is reached", down is not None):
        return
    await bench.cycles(100)
    written = await bench.write(DIVN, 15)
    locked = await bench.until(lambda record: record.lock, COLD_LIMIT)
    if not check("lock declared at N = 15", locked is not None):
        return
    after = [record for record in bench.since(written) if record.cycle < locked.cycle]
    search = first(after, lambda record: record.osc_en and not record.cp_en and record.band == 16)
    check("the band search restarts", search is not None)
    retrim = search and [record for record in after if record.cycle > search.cycle]
    check("both trim points are taken again", bool(retrim) and seen(retrim, lambda record: record.force_up)
          and seen(retrim, lambda record: record.force_dn))
    counts = (await bench.read(TRIMUP), await bench.read(TRIMDN))
    check("pump code within one of a clean start at N = 15", abs(locked.icp - clean) <= 1,
          f"{locked.icp} from counts {counts[0]}/{counts[1]}, clean {clean} from {clean_counts[0]}/{clean_counts[1]}")
    await judge_lock(bench, check, 15, locked)


@case("target 0.5% above the mid-scale of a band: the band kept reaches the target and the loop locks (DR-04)")
async def target_above_band(dut, check):
    parameters, band = variants.above_mid_scale(load_parameters(), 16, 0.005)
    bench = Bench(dut, parameters, seed=6)
    await bench.start()
    locked = await cold_start(bench, check, 16)
    if locked is not None:
        check(f"band {band} or the one above it kept", (locked.band & bench.band_mask) in (band, band + 1),
              f"band {locked.band & bench.band_mask}")


def interpolated_start(kept, other, window, step):
    """512 + step (window - kept) / |other - kept| in 1/32 of the step rounded down, at most half a step."""
    offset, spacing = abs(window - kept), abs(other - kept)
    if offset == 0 or spacing == 0:
        return 512
    move = min(min(offset * 32 // spacing, 31) * step // 32, step // 2)
    return 512 + move if kept < window else 512 - move


class StartWatch:
    """The band-search counts, the first fine code loaded in acquisition and the cycles held after it."""

    def __init__(self, dut):
        self.sequencer = dut.sequencer
        self.counts = []
        self.start = None
        self.held = None
        self.waited = 0

    def __call__(self, record):
        state = int(self.sequencer.state_code.value)
        if state == 2 and int(self.sequencer.counter_done.value):
            self.counts.append(int(self.sequencer.counter_value.value))
        if self.start is None:
            if state == 4 and int(self.sequencer.integral_restart.value):
                self.start = int(self.sequencer.fine_init.value)
        elif self.held is None:
            if int(self.sequencer.integral_enable.value):
                self.held = self.waited
            else:
                self.waited += 1

    def judge(self, check, step, window=64):
        if len(self.counts) < 2 or self.start is None:
            check("band-search counts and a start of acquisition seen", False,
                  f"{len(self.counts)} counts, start {self.start}")
            return
        trial, neighbour = self.counts[-2:]
        nearer = abs(neighbour - window) < abs(trial - window)
        kept, other = (neighbour, trial) if nearer else (trial, neighbour)
        expected = interpolated_start(kept, other, window, step)
        check("acquisition starts between the last two counts", self.start == expected,
              f"counts {trial} and {neighbour}, start {self.start}, expected {expected}")
        check("the accumulator holds 8 cycles", self.held == 8, f"held {self.held}")


@case("N from 16 to 19 in lock: the band search runs again without a trim, pump code held, oe low until lock, "
      "acquisition starts between the last two counts and holds 8 cycles (DR-13, DR-05)")
async def ratio_jump(dut, check):
    bench = Bench(dut, load_parameters(), seed=7)
    await bench.start()
    locked = await cold_start(bench, check, 16)
    if locked is None:
        return
    code = locked.icp
    watch = StartWatch(dut)
    written, again = await relock(bench, check, 19, COLD_LIMIT, watch)
    if again is None:
        return
    watch.judge(check, band_step_lsb(bench.parameters))
    between = [record for record in bench.since(written + 2) if record.cycle < again.cycle]
    check("a band search runs", seen(between, lambda record: record.osc_en and not record.pfd_en))
    check("no trim, pump code held", not seen(between, lambda record: record.force_up or record.force_dn)
          and again.icp == code, f"code {again.icp}, before {code}")
    check("oe low until lock", not seen(between, lambda record: record.oe))
    await judge_lock(bench, check, 19, again)


@case("two changes of one written back to back in lock, 14 to 13 to 12, 12 to 13 to 14, 14 to 15 to 16 and "
      "16 to 17 to 18: each pair runs a band search without trim, starts acquisition between the search's last "
      "two counts and locks at its second N within 1000 cycles")
async def back_to_back_ratio(dut, check):
    bench = Bench(dut, load_parameters(), seed=15)
    await bench.start()
    locked = await cold_start(bench, check, 14)
    if locked is None:
        return
    code = locked.icp
    for first_ratio, second_ratio in ((13, 12), (13, 14), (15, 16), (17, 18)):
        await bench.write(DIVN, first_ratio)
        watch = StartWatch(dut)
        written, again = await relock(bench, check, second_ratio, watch=watch)
        if again is None:
            return
        watch.judge(check, band_step_lsb(bench.parameters))
        between = [record for record in bench.since(written) if record.cycle < again.cycle]
        check(f"a band search runs for N = {second_ratio}", seen(between, lambda record: record.osc_en
                                                                  and not record.pfd_en))
        check("no trim, pump code held", not seen(between, lambda record: record.force_up or record.force_dn)
              and again.icp == code, f"code {again.icp}, before {code}")
        await judge_lock(bench, check, second_ratio, again)


@case("trim at N = 12, then DIVN to 20 and back to 12: the pump code is held and the loop locks at each (DR-05)")
async def pump_code_held(dut, check):
    bench = Bench(dut, load_parameters(), seed=8)
    await bench.start()
    locked = await cold_start(bench, check, 12)
    if locked is None:
        return
    code = locked.icp
    for ratio in (20, 12):
        written, again = await relock(bench, check, ratio, COLD_LIMIT)
        if again is None:
            return
        between = [record for record in bench.since(written) if record.cycle <= again.cycle]
        check(f"pump code {code} held at N = {ratio}", all(record.icp == code for record in between)
              and not seen(between, lambda record: record.force_up or record.force_dn))
        await judge_lock(bench, check, ratio, again)


async def impossible(bench, check, ratio):
    enabled = await bench.configure(ratio)
    await bench.cycles(COLD_LIMIT)
    status = await bench.status()
    records = bench.since(enabled)
    check("cal_fail raised, state calibration failed", status["cal_fail"] and status["state"] == 6,
          f"state {STATE_NAMES.get(status['state'], status['state'])}")
    check("lock never declared", not seen(records, lambda record: record.lock) and not status["lock"])
    check("oe low throughout", not seen(records, lambda record: record.oe))
    check("pump and PFD off after the failure", not bench.history[-1].cp_en and not bench.history[-1].pfd_en)
    check("no trim", not seen(records, lambda record: record.force_up or record.force_dn))


@case("target 2% above the top of the ring's range at N = 20: cal_fail, oe low, never locked")
async def calibration_fails_high(dut, check):
    bench = Bench(dut, variants.beyond_range(load_parameters(), 20, 0.02), seed=9)
    await bench.start()
    await impossible(bench, check, 20)


@case("target 2% below the bottom of the ring's range at N = 12: cal_fail, oe low, never locked")
async def calibration_fails_low(dut, check):
    bench = Bench(dut, variants.beyond_range(load_parameters(), 12, -0.02), seed=10)
    await bench.start()
    await impossible(bench, check, 12)


async def refused_trim(bench, check, ratio):
    enabled = await bench.configure(ratio)
    await bench.cycles(COLD_LIMIT)
    status = await bench.status()
    records = bench.since(enabled)
    counts = (await bench.read(TRIMUP), await bench.read(TRIMDN))
    check("a whole trim ran", seen(records, lambda record: record.force_up)
          and seen(records, lambda record: record.force_dn), f"counts {counts[0]}/{counts[1]}")
    check("cal_fail raised, state calibration failed, no cal_done", status["cal_fail"] and status["state"] == 6
          and not status["cal_done"], f"state {STATE_NAMES.get(status['state'], status['state'])}")
    check("lock never declared", not seen(records, lambda record: record.lock) and not status["lock"])
    check("oe low throughout", not seen(records, lambda record: record.oe))
    check("PFD never enabled", not seen(records, lambda record: record.pfd_en))
    last = bench.history[-1]
    check("pump off and unforced after the failure", not last.cp_en and not last.force_up and not last.force_dn)


@case("a loop gain of the wrong sign, then a pump with 2% of its current, at N = 16: the trim fails with cal_fail, "
      "oe low, never locked, pump and PFD off")
async def trim_fails(dut, check):
    bench = Bench(dut, variants.reversed_control(load_parameters()), seed=13)
    await bench.start()
    await refused_trim(bench, check, 16)
    await bench.start(parameters=variants.scaled_pump(load_parameters(), 0.02), seed=14)
    await refused_trim(bench, check, 16)


@case("decision latency in lock at N = 16: each decision moves the accumulator two reference cycles after its edge (DR-23)")
async def decision_latency(dut, check):
    bench = Bench(dut, load_parameters(), seed=11)
    await bench.start()
    locked = await cold_start(bench, check, 16)
    if locked is None:
        return

    # Sample the accumulator after each of 64 edges
    accumulator = {}
    for _ in range(64):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        accumulator[bench.cycle] = int(dut.integral.accumulator.value)
    await Timer(1, "ps")
    early = {record.cycle: record.early for record in bench.history}

    # Count the steps whose sign follows the decision taken each number of cycles before
    def agreeing(latency):
        steps = [(accumulator[cycle + latency] - accumulator[cycle + latency - 1], early[cycle])
                 for cycle in early if cycle + latency in accumulator and cycle + latency - 1 in accumulator]
        steps = [(step, decision) for step, decision in steps if step != 0]
        return sum((step < 0) == bool(decision) for step, decision in steps), len(steps)

    counts = {latency: agreeing(latency) for latency in (1, 2, 3)}
    matched, total = counts[2]
    check("accumulator moves on at least 32 of the 64 edges", total >= 32, f"{total} steps")
    check("every step two cycles after a decision follows its sign", total > 0 and matched == total,
          ", ".join(f"latency {latency}: {found} of {count}" for latency, (found, count) in counts.items()))


@case("bad register writes in lock: DIVN 11 and 21, a missing and a misaligned address answer PSLVERR and change nothing")
async def bad_writes(dut, check):
    bench = Bench(dut, load_parameters(), seed=12)
    await bench.start()
    locked = await cold_start(bench, check, 16)
    if locked is None:
        return

    # Write each bad value and address
    start = bench.cycle
    for address, data in ((DIVN, 11), (DIVN, 21), (0x2C, 16), (DIVN + 2, 12)):
        _, error, _ = await bench.transfer(True, address, data)
        check(f"PSLVERR on writing {data} to 0x{address:02x}", error == 1)
    check("DIVN still reads 16", await bench.read(DIVN) == 16)

    # Check that the loop never noticed
    records = bench.since(start)
    check("lock and oe held, divider unchanged", all(record.lock and record.oe for record in records)
          and len({(record.m, record.a) for record in records}) == 1)
    status = await bench.status()
    check("STATUS reads locked with no lol", status["state"] == 5 and status["lock"] and not status["lol"])
