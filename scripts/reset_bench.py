#!/usr/bin/env python3
"""Controller reset test in Icarus, printed as the figures of bench reset."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = "tb/tb_pll_reset.sv"
SOURCES = "rtl/pll_ctrl.f"
MIN_CHECKS = 10

CHECK_LINE = re.compile(r"^check (.+): (\d+) unknown")
CHECKS_LINE = re.compile(r"^checks (\d+)$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs (\d+)$")
COMPLETE_LINE = "reset test complete"


class BenchError(RuntimeError):
    pass


def parse_log(text):
    """Return (unknown_outputs, checks) from the testbench log, or raise BenchError."""
    lines = [line.strip() for line in text.splitlines()]
    if COMPLETE_LINE not in lines:
        raise BenchError("the log has no completion line")
    per_check = [int(match.group(2)) for match in map(CHECK_LINE.match, lines) if match]
    declared = [int(match.group(1)) for match in map(CHECKS_LINE.match, lines) if match]
    unknown = [int(match.group(1)) for match in map(UNKNOWN_LINE.match, lines) if match]
    if len(declared) != 1 or len(unknown) != 1:
        raise BenchError("the log must hold one checks line and one unknown_outputs line")
    if declared[0] != len(per_check):
        raise BenchError(f"the log declares {declared[0]} checks but holds {len(per_check)}")
    if declared[0] < MIN_CHECKS:
        raise BenchError(f"only {declared[0]} checks ran, at least {MIN_CHECKS} are needed")

    # The distinct count lies between the worst check and the sum of all checks
    if not max(per_check) <= unknown[0] <= sum(per_check):
        raise BenchError("unknown_outputs disagrees with the checks")
    return unknown[0], declared[0]


def run(root, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(root / line.strip()) for line in (root / SOURCES).read_text().splitlines() if line.strip()]
    image = folder / "tb_pll_reset.vvp"

    # Compile the controller with the testbench
    print("reset: compiling", flush=True)
    command = ["iverilog", "-g2012", "-Wall", "-I", str(root / "tb"), "-o", str(image), *sources, str(root / TESTBENCH)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"the compile failed; see {folder / 'compile.log'}")

    # Run and read the log
    print("reset: running", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = folder / "reset.log"
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}; see {log}")
    return parse_log(log.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root holding rtl/ and tb/")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR or build/reset)")
    arguments = parser.parse_args(argv)
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")

    try:
        unknown, checks = run(arguments.root.resolve(), folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"unknown_outputs = {unknown}")
    print(f"checks = {checks}")
    print(f"cpu_s = {cpu:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
