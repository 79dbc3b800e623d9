#!/usr/bin/env python3
"""Controller around the loop model in cocotb, printed as the figures of bench logic."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "tb/cocotb"
SOURCES = "rtl/pll_ctrl.f"
CASES = "logic_cases"
# The committed tt fit that the cases run on (written by model.fit)
FIT = "tb/cocotb/model_fit_tt.json"

CASE_LINE = re.compile(r"^@case\(|^async def (\w+)\(dut, check\):", re.M)


class BenchError(RuntimeError):
    pass


def declared_cases(path):
    """Names of the cases that a case module declares with @case, in order."""
    names = []
    pending = False
    for match in CASE_LINE.finditer(Path(path).read_text()):
        if match.group(1) is None:
            pending = True
        elif pending:
            names.append(match.group(1))
            pending = False
    return names


def read_results(path, expected):
    """{case: result} from the results file, one JSON line a case, or raise BenchError."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no results: {error}") from None
    results = {}
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
            name, passed = entry["case"], entry["passed"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise BenchError(f"{path}:{number} is not a case result") from None
        if not isinstance(passed, bool) or name not in expected or name in results:
            raise BenchError(f"{path}:{number} holds an unknown, repeated or garbled case {name!r}")
        results[name] = entry
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    return results


def simulate(root, folder, module, environment, log_name, module_folder=None):
    """Build pll_ctrl with Icarus and run a cocotb module on it in folder. Raises BenchError when it can't run."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [root / line.strip() for line in (root / SOURCES).read_text().splitlines() if line.strip()]
    runner = get_runner("icarus")

    # Compile the controller
    try:
        runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=folder / "sim", build_args=["-g2012"],
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "compile.log")
    except (subprocess.CalledProcessError, OSError, SystemExit) as error:
        raise BenchError(f"the compile failed ({error}); see {folder / 'compile.log'}") from None

    # Run the module; its cases write their results themselves. The runner hands its own sys.path
    # to the simulator's Python, so the bench's folder goes there. Under pytest the runner judges the
    # cases itself and exits, so the bench hides pytest from it and judges them from its own results.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    for path in (str(root), str(root / BENCH), str(module_folder or root / BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module=module, hdl_toplevel="pll_ctrl", build_dir=folder / "sim", test_dir=folder,
                    extra_env=environment, seed=1, results_xml=str(folder / "results.xml"),
                    log_file=folder / log_name)
    except (subprocess.CalledProcessError, OSError, SystemExit) as error:
        raise BenchError(f"the simulation failed ({error}); see {folder / log_name}") from None


def run(root, folder, fit, cases):
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    if not cases.is_file():
        raise BenchError(f"the case module {cases} is missing")
    expected = declared_cases(cases)
    if not expected:
        raise BenchError("the case module declares no case")
    if not fit.is_file():
        raise BenchError(f"the fit {fit} is missing")
    print(f"logic: {len(expected)} cases on the fit {fit.name}", flush=True)
    simulate(root, folder, cases.stem, {"PLL_PARAMETERS": str(fit), "PLL_RESULTS": str(results)}, "cases.log",
             cases.parent)
    return [read_results(results, expected)[name] for name in expected]


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root holding rtl/ and tb/")
    parser.add_argument("--fit", type=Path, help="parameters.json of a fit (default: the committed tt fit)")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--cases", type=Path, help="case module (default: the bench's own)")
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()
    folder = (arguments.out or Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic")).resolve()
    fit = (arguments.fit or root / FIT).resolve()

    try:
        results = run(root, folder, fit, (arguments.cases or root / BENCH / f"{CASES}.py").resolve())
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # List every case, the misses with their failed checks
    for entry in results:
        print(f"case {entry['case']}: {'pass' if entry['passed'] else 'fail'}")
        for item in entry.get("items", []):
            if not item["passed"]:
                print(f"    failed: {item['check']} {item['detail']}".rstrip())
    print(f"failures = {sum(not entry['passed'] for entry in results)}")
    print(f"cases = {len(results)}")
    print(f"cpu_s = {cpu_seconds():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
