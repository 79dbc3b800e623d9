#!/usr/bin/env python3
"""Bring the PLL up through its registers, with the controller in Icarus around the loop model."""

import argparse
import json
import resource
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

PERIOD_S = 4e-9
RATIOS = range(12, 21)
BAND_STEPS = range(1024)
# Steps, and whether each takes a value: never, optional or required
STEPS = {"reset": "never", "calcfg": "optional", "divn": "required", "enable": "never", "disable": "never",
         "clear-lol": "never", "wait-cal": "never", "wait-lock": "never", "read": "never"}
WRITES = ("calcfg", "divn", "enable", "disable", "clear-lol")
FIELDS = (("lock", 0), ("lol", 1), ("cal_done", 2), ("cal_fail", 3), ("fine_sat", 4))
STEP_HELP = "reset, calcfg[=LSB], divn=N, enable, disable, clear-lol, wait-cal, wait-lock, read"


class StepError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    """Usage errors exit with 1, because 2 means that a wait was not met."""

    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"bringup: {message}\n")


def parse_steps(text):
    """[(name, value)] from a comma-separated step list. Checks the spelling of each step only."""
    steps = []
    for index, item in enumerate(text.split(","), 1):
        item = item.strip()
        name, _, value = item.partition("=")
        name, value = name.strip(), value.strip()
        if not item:
            raise StepError(f"step {index} is empty")
        if name not in STEPS:
            raise StepError(f"step {index} ({item}) is not a step; the steps are {STEP_HELP}")
        takes = STEPS[name]
        if "=" in item and takes == "never":
            raise StepError(f"step {index} ({item}) takes no value")
        if "=" not in item and takes == "required":
            raise StepError(f"step {index} ({item}) needs a value, for example {name}=16")
        if "=" in item:
            try:
                value = int(value)
            except ValueError:
                raise StepError(f"step {index} ({item}): {value!r} is not a number") from None
        else:
            value = None
        steps.append((name, value))
    return steps


def check_steps(steps):
    """Refuse an empty list, a DIVN or band step out of range, and any register access before the first reset."""
    if not steps:
        raise StepError("the step list is empty")
    reset = False
    for index, (name, value) in enumerate(steps, 1):
        item = step_text(name, value)
        if name == "divn" and value not in RATIOS:
            raise StepError(f"step {index} ({item}): DIVN {value} is outside {RATIOS[0]} to {RATIOS[-1]}")
        if name == "calcfg" and value is not None and value not in BAND_STEPS:
            raise StepError(f"step {index} ({item}): the band step {value} is outside 0 to {BAND_STEPS[-1]} LSB")
        if name == "reset":
            reset = True
        elif not reset:
            access = "writes a register" if name in WRITES else "reads the registers"
            raise StepError(f"step {index} ({item}) {access} before the first reset; "
                            f"put reset first, for example --steps reset,calcfg,divn=16,enable,wait-lock,read")


def usual_steps(ratios):
    """The step list of a plain run: start at the first N, then write each further N and wait for lock."""
    text = f"reset,calcfg,divn={ratios[0]},enable,wait-cal,wait-lock,read"
    return text + "".join(f",divn={ratio},wait-lock,read" for ratio in ratios[1:])


def step_text(name, value):
    return name if value is None else f"{name}={value}"


def cycles_text(cycles):
    return f"{cycles} cycles ({cycles * PERIOD_S * 1e6:.2f} us)"


def status_text(status, state):
    flags = ", ".join(f"{name} {status >> bit & 1}" for name, bit in FIELDS)
    return f"STATUS 0x{status:08x} {state} ({flags})"


def registers_text(registers):
    return (f"{status_text(registers['STATUS'], registers['state'])}, DIVN {registers['DIVN']}, "
            f"BAND {registers['BAND']}, FINE {registers['FINE']}, ICP {registers['ICP']}, "
            f"COUNT {registers['COUNT']}, TRIMUP {registers['TRIMUP']}, TRIMDN {registers['TRIMDN']}")


def describe(entry, total):
    """The printed lines of one progress entry of the session."""
    name, value = entry["name"], entry["value"]
    head = f"{entry['index']:>{len(str(total))}}/{total} {step_text(name, value):<10} "
    if "error" in entry:
        return [head + "refused: " + entry["error"]]
    if name == "reset":
        return [head + f"reset released at cycle {entry['cycle']}"]
    if name in WRITES:
        data = entry["data"]
        if entry["register"] == "CALCFG":
            written = f"CALCFG 0x{data:08x} (band step {data >> 16 & 1023} LSB)"
        elif entry["register"] == "DIVN":
            written = f"DIVN {data}"
        else:
            written = f"{entry['register']} 0x{data:x}"
        return [head + f"wrote {written} at cycle {entry['cycle']}"]
    if name in ("wait-cal", "wait-lock"):
        flag = entry["flag"]
        if entry["met"]:
            return [head + f"{flag} after {cycles_text(entry['cycles'])} from the {entry['origin']} write, "
                    f"{entry['waited']} cycles waited"]
        if entry["status"] >> 3 & 1:
            missed = f"no {flag}, cal_fail set after {cycles_text(entry['waited'])} of waiting"
        else:
            missed = f"no {flag} in {cycles_text(entry['waited'])} of waiting (limit {entry['limit']})"
        return [head + missed,
                " " * len(head) + registers_text(entry["registers"])]
    if name == "read":
        return [head + registers_text(entry["registers"])]
    raise StepError(f"the session logged an unknown step {name!r}")


def follow(path, running, emit, interval_s=0.2):
    """Hand each progress entry to emit as the session writes it, until running() turns false. Returns them."""
    entries, offset, partial = [], 0, ""
    while True:
        alive = running()
        if path.exists():
            with path.open() as stream:
                stream.seek(offset)
                partial += stream.read()
                offset = stream.tell()
            *lines, partial = partial.split("\n")
            for line in lines:
                try:
                    entry = json.loads(line)
                except json.JSONDecodeError:
                    raise StepError(f"{path} holds a garbled line: {line[:80]!r}") from None
                entries.append(entry)
                emit(entry)
        if not alive:
            break
        time.sleep(interval_s)
    if partial.strip():
        raise StepError(f"{path} ends in an unfinished line: {partial[:80]!r}")
    return entries


def run_session(steps, folder, environment, simulate=None, module="bringup_session", module_folder=None):
    """Run the steps in the simulator and print each as it is done. Returns the exit code."""
    simulate = simulate or logic_bench.simulate
    progress = folder / "progress.jsonl"
    folder.mkdir(parents=True, exist_ok=True)
    progress.unlink(missing_ok=True)
    environment = dict(environment, PLL_STEPS=json.dumps(steps), PLL_PROGRESS=str(progress))
    failure = []

    def simulation():
        try:
            simulate(ROOT, folder, module, environment, "session.log", module_folder)
        except (logic_bench.BenchError, OSError) as error:
            failure.append(str(error))

    def emit(entry):
        if "index" in entry:
            print("\n".join(describe(entry, len(steps))), flush=True)

    # Follow the session's own progress file while the simulator runs
    thread = threading.Thread(target=simulation, daemon=True)
    thread.start()
    try:
        entries = follow(progress, thread.is_alive, emit)
    except StepError as error:
        thread.join()
        print(f"bringup: {error}", file=sys.stderr)
        return 1
    thread.join()

    done = [entry for entry in entries if "index" in entry]
    last = f"step {done[-1]['index']}" if done else "no step"
    if failure:
        print(f"bringup: {failure[0]} (after {last} of {len(steps)})", file=sys.stderr)
        return 1
    if not entries or entries[-1].get("event") != "end":
        print(f"bringup: the simulation stopped after {last} of {len(steps)} without finishing the session; "
              f"see {folder / 'session.log'}", file=sys.stderr)
        return 1
    for entry in done:
        if "error" not in entry:
            continue
        step = f"step {entry['index']} ({step_text(entry['name'], entry['value'])})"
        if "PSLVERR" in entry["error"]:
            print(f"bringup: {step}: the register block answered PSLVERR and did not take "
                  f"{entry.get('register', 'the write')} {entry.get('data', '')}".rstrip(), file=sys.stderr)
        else:
            print(f"bringup: {step} was refused in the simulation: {entry['error']}", file=sys.stderr)
        return 1
    missed = [entry for entry in done if entry.get("met") is False]
    if missed:
        print(f"bringup: step {missed[0]['index']} ({missed[0]['name']}) was not met, so the session stopped there",
              file=sys.stderr)
        return 2
    if len(done) != len(steps):
        print(f"bringup: the session did {len(done)} of {len(steps)} steps", file=sys.stderr)
        return 1
    print(f"bringup: {len(steps)} steps done in {entries[-1]['cycle'] * PERIOD_S * 1e6:.2f} us of simulated time",
          flush=True)
    return 0


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def main(argv=None, simulate=None):
    parser = Parser(description=__doc__)
    parser.add_argument("ratios", nargs="*", help="N to start at, then each N to write in turn once locked")
    parser.add_argument("--steps", help=f"comma-separated step list in place of the ratios ({STEP_HELP})")
    parser.add_argument("--fit", type=Path, default=ROOT / logic_bench.FIT, help="parameters.json of a fit")
    parser.add_argument("--band-step", type=int, help="band step of a plain calcfg step in fine LSBs "
                                                      "(default: from the fit)")
    parser.add_argument("--no-auto-recal", action="store_true", help="leave CTRL.auto_recal clear on enable")
    parser.add_argument("--lock-cycles", type=int, default=2500, help="reference cycles that each wait may take")
    parser.add_argument("--seed", type=int, default=1, help="divider phase at the start")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bringup", help="run folder")
    arguments = parser.parse_args(argv)

    # Check everything before the run folder is touched
    try:
        if arguments.ratios and arguments.steps is not None:
            raise StepError("give either the ratios or --steps, not both")
        if not arguments.ratios and arguments.steps is None:
            raise StepError("give the N to start at, or a step list with --steps")
        text = usual_steps(arguments.ratios) if arguments.ratios else arguments.steps
        steps = parse_steps(text) if text.strip() else []
        check_steps(steps)
        if arguments.band_step is not None and arguments.band_step not in BAND_STEPS:
            raise StepError(f"the band step {arguments.band_step} is outside 0 to {BAND_STEPS[-1]} LSB")
        if arguments.lock_cycles < 1:
            raise StepError(f"--lock-cycles {arguments.lock_cycles} is not a positive count")
        if not arguments.fit.is_file():
            raise StepError(f"the fit {arguments.fit} is missing")
    except StepError as error:
        print(f"bringup: {error}; nothing was run", file=sys.stderr)
        return 1

    folder = arguments.out.resolve()
    environment = {"PLL_PARAMETERS": str(arguments.fit.resolve()), "PLL_LOCK_CYCLES": str(arguments.lock_cycles),
                   "PLL_AUTO_RECAL": "0" if arguments.no_auto_recal else "1", "PLL_SEED": str(arguments.seed)}
    if arguments.band_step is not None:
        environment["PLL_BAND_STEP"] = str(arguments.band_step)
    print(f"bringup: {len(steps)} steps on the fit {arguments.fit.name}: {text}", flush=True)
    code = run_session(steps, folder, environment, simulate)
    print(f"cpu_s = {cpu_seconds():.3g}")
    return code


if __name__ == "__main__":
    sys.exit(main())
