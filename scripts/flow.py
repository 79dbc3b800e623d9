#!/usr/bin/env python3
"""Controller flow and sign-off timing"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "flow/config.mk"
CONSTRAINTS = "flow/constraint.sdc"
DESIGN = "pll_ctrl"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
# Threads of the route stage; the other stages keep the configuration's one
ROUTE_THREADS = 4
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# Liberty lists of each corner in the flow's configuration
CORNER_LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POWER_CORNER_LINE = re.compile(r"^Corner: (\S+)$")
POWER_TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+%$")
AREA_LINE = re.compile(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$")
CELL_REPORT_LINE = re.compile(r"^Cell type report:\s+Count\s+Area$")
CELL_ROW_LINE = re.compile(rf"^(\S.*?)\s+(\d+)\s+({NUMBER})$")

STA_SCRIPT = """\
# Sign-off timing at the {corner} corner
proc fail {{message}} {{
    puts "sta error: $message"
    exit 1
}}

if {{[catch {{
    read_db {odb}
    foreach library {{{libraries}}} {{
        read_liberty $library
    }}
    read_sdc {sdc}
    set_propagated_clock [all_clocks]
    read_spef {spef}
    set_timing_derate -early -cell_delay {early}
    set_timing_derate -early -net_delay {early}
    set_timing_derate -late -cell_delay {late}
    set_timing_derate -late -net_delay {late}
}} message]}} {{
    fail $message
}}

report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 1
report_worst_slack -min -digits 1
exit 0
"""


class FlowError(RuntimeError):
    pass


def parse_worst_slack(text):
    """Return (setup, hold) worst slack in ps from a timing session's log."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"the timing log gives worst slack {kind} twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"the timing log's worst slack {kind} is not a number: {value}") from None
        if not math.isfinite(slack):
            raise FlowError(f"the timing log's worst slack {kind} is {value}, so nothing was timed")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the timing log has no worst slack {kind}")
    return found["max"], found["min"]


def worst(slacks):
    """Return the name and value of the lowest slack in a mapping of corner to slack."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def parse_route_violations(metrics):
    """Return the routing violations from the detailed router's metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"the routing metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"the routing metrics give {key} = {value!r}")
    return value


def parse_wirelength(metrics):
    """Return the routed wirelength in um from the detailed router's metrics."""
    key = "detailedroute__route__wirelength"
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FlowError(f"the routing metrics give {key} = {value!r}")
    return value


def parse_power(text, corners):
    """Return the total power in W at each named corner of the flow's final report."""
    power = {}
    corner = None
    for line in text.splitlines():
        stripped = line.strip()
        match = POWER_CORNER_LINE.match(stripped)
        if match:
            corner = match.group(1)
            continue
        if corner is None or not stripped.startswith("Total"):
            continue
        match = POWER_TOTAL_LINE.match(stripped)
        if not match:
            raise FlowError(f"unparsed power line at corner {corner}: {stripped}")
        if corner in power:
            raise FlowError(f"the power report gives corner {corner} twice")
        power[corner] = float(match.group(4))
        corner = None
    for name in corners:
        if name not in power:
            raise FlowError(f"the power report has no total at corner {name}")
        if not math.isfinite(power[name]) or power[name] <= 0:
            raise FlowError(f"the power report gives {power[name]} W at corner {name}")
    return power


def parse_area(text):
    """Return the design area in um^2 and the utilisation in % from the final log."""
    areas = [match.groups() for match in map(AREA_LINE.match, (line.strip() for line in text.splitlines())) if match]
    if not areas:
        raise FlowError("the final log has no design area line")
    area, utilisation = areas[-1]
    return float(area), float(utilisation)


def parse_cell_count(text):
    """Return the instance counts by type, and "Total", from the final log's cell type report."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if CELL_REPORT_LINE.match(line)]
    if not starts:
        raise FlowError("the final log has no cell type report")
    counts = {}
    for line in lines[starts[-1] + 1:]:
        match = CELL_ROW_LINE.match(line)
        if not match:
            break
        counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise FlowError("the cell type report has no total row")
    if sum(count for name, count in counts.items() if name != "Total") != counts["Total"]:
        raise FlowError("the cell type report's rows do not add up to its total")
    return counts


def logic_cells(counts):
    """Return the instances that are neither fill nor tap cells."""
    return counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)


def check_tools():
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(flow_home)
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / "asap7" / "config.mk").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no flow with the asap7 platform")
    return flow_home


def make_command(flow_home, root, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={work}", *targets]


def run_logged(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    return result.returncode


def tail(path, count=20):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-count:])
    except OSError:
        return f"({path} could not be read)"


def stage_settings(stage, route_threads):
    """Return make's command-line settings for one stage of the flow."""
    if stage == "route":
        return [f"NUM_CORES={route_threads}"]
    return []


def run_flow(flow_home, root, folder, route_threads):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the stock flow stage by stage
    for stage in STAGES:
        started = time.monotonic()
        settings = stage_settings(stage, route_threads)
        print(f"flow: {stage} {' '.join(settings)}".rstrip(), flush=True)
        log = folder / f"make_{stage}.log"
        code = run_logged(make_command(flow_home, root, work, *settings, stage), log)
        if code != 0:
            print(tail(log), flush=True)
            raise FlowError(f"the flow's {stage} stage failed with code {code} (log {log})")
        print(f"flow: {stage} done in {time.monotonic() - started:.0f} s", flush=True)
    return work


def library_files(flow_home, root, work):
    """Return the kit's Liberty files of each corner as the platform lists them."""
    libraries = {}
    for corner, variable in CORNER_LIBRARIES.items():
        command = make_command(flow_home, root, work, "-s", f"print-{variable}")
        result = subprocess.run(command, capture_output=True, text=True)
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"{variable}: ")]
        if result.returncode != 0 or len(lines) != 1:
            raise FlowError(f"the flow did not print {variable}: {result.stderr.strip()[-400:]}")
        files = lines[0].split(": ", 1)[1].split()
        missing = [name for name in files if not Path(name).is_file()]
        if not files or missing:
            raise FlowError(f"{variable} lists no file or a missing one: {missing}")
        libraries[corner] = files
    return libraries


def time_corner(corner, libraries, results, root, folder):
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(corner=corner, odb=odb, libraries=" ".join(libraries), sdc=root / CONSTRAINTS,
                                        spef=spef, early=DERATE_EARLY, late=DERATE_LATE))
    log = folder / f"sta_{corner}.log"
    print(f"flow: timing the routed design at the {corner} corner", flush=True)
    code = run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log)
    text = log.read_text(errors="replace")
    if code != 0 or "sta error:" in text:
        print(tail(log), flush=True)
        raise FlowError(f"the timing session at {corner} failed with code {code} (log {log})")
    errors = [line for line in text.splitlines() if re.match(r"^\[?ERROR", line)]
    if errors:
        raise FlowError(f"the timing session at {corner} reported errors: {errors[0]}")
    setup, hold = parse_worst_slack(text)
    print(f"flow: {corner}: setup slack {setup:.1f} ps, hold slack {hold:.1f} ps", flush=True)
    return setup, hold


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path.name}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not JSON: {error}") from None


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--out", type=Path, default=None, help="run folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--route-threads", type=int, default=ROUTE_THREADS, help="threads of the route stage")
    arguments = parser.parse_args()
    root = arguments.root.resolve()
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "flow")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    try:
        flow_home = check_tools()
        if arguments.route_threads < 1:
            raise FlowError(f"the route stage needs at least one thread, not {arguments.route_threads}")
        work = run_flow(flow_home, root, folder, arguments.route_threads)
        logs = work / "logs" / "asap7" / DESIGN / "base"
        reports = work / "reports" / "asap7" / DESIGN / "base"
        results = work / "results" / "asap7" / DESIGN / "base"

        # Read the router, the area and the power
        route_metrics = read_metrics(logs / "5_2_route.json")
        violations = parse_route_violations(route_metrics)
        wirelength = parse_wirelength(route_metrics)
        final_log = logs / "6_report.log"
        if not final_log.is_file():
            raise FlowError("the flow left no 6_report.log")
        area, utilisation = parse_area(final_log.read_text(errors="replace"))
        cells = parse_cell_count(final_log.read_text(errors="replace"))
        power_report = reports / "6_finish.rpt"
        if not power_report.is_file():
            raise FlowError("the flow left no 6_finish.rpt")
        power = parse_power(power_report.read_text(errors="replace"), CORNER_LIBRARIES)

        # Time each corner in its own session
        libraries = library_files(flow_home, root, work)
        setup = {}
        hold = {}
        for corner in CORNER_LIBRARIES:
            setup[corner], hold[corner] = time_corner(corner, libraries[corner], results, root, folder)
    except FlowError as error:
        print(f"flow: FAILED: {error}", flush=True)
        print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
        return 1

    setup_corner, setup_worst = worst(setup)
    hold_corner, hold_worst = worst(hold)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"route_violations = {violations}")
    print(f"wirelength_um = {wirelength:.0f}")
    for corner in CORNER_LIBRARIES:
        print(f"setup_slack_{corner}_ns = {setup[corner] / 1000:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner] / 1000:.4f}")
    print(f"setup_slack_ns = {setup_worst / 1000:.4f}")
    print(f"hold_slack_ns = {hold_worst / 1000:.4f}")
    for corner in CORNER_LIBRARIES:
        print(f"power_{corner}_mw = {power[corner] * 1000:.4f}")
    print(f"cell_count = {logic_cells(cells)}")
    print(f"instances_with_fill = {cells['Total']}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
