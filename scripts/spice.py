# ngspice runs at a corner

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"

# Lines that void a run. An aborted ASAP7 run can still exit with code 0.
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|Too (few|many) parameters for subcircuit",
                   re.M)


# Fine code of the DCO
# The upper four bits reach the ring as 15 equal units, each from a flop of its own, so that a major
# carry switches one unit and the six binary bits instead of every bit of the bank.
FINE_TOP = 1023
FINE_BINARY = 6
FINE_UNITS = 15
FINE_PORTS = [*(f"unit{unit}" for unit in reversed(range(FINE_UNITS))), *(f"fine{bit}" for bit in reversed(range(FINE_BINARY)))]


def fine_levels(code):
    """{port: 0 or 1} of the DCO's fine ports for a fine code from 0 to 1023."""
    code = int(code)
    if not 0 <= code <= FINE_TOP:
        raise ValueError(f"fine code {code} is outside 0 to {FINE_TOP}")
    levels = {f"fine{bit}": code >> bit & 1 for bit in range(FINE_BINARY)}
    levels |= {f"unit{unit}": int(code >> FINE_BINARY > unit) for unit in range(FINE_UNITS)}
    return levels

class SimulationError(RuntimeError):
    pass


def corners():
    """The locked corners, by name: {name: {process, vdd, temp, params}}."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corner_from_environment():
    """The corner that signoff names in SIGNOFF_*, or None when run by hand."""
    if "SIGNOFF_CORNER" not in os.environ:
        return None
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "params": {key: float(os.environ[f"SIGNOFF_{key.upper()}"]) for key in ("rfactor", "cfactor", "wire")},
    }


def header(corner, wire=None):
    """Models, temperature and corner parameters, as signoff writes them."""
    params = dict(corner["params"])
    if wire is not None:
        params["wire"] = wire
    lines = [f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def write_init(folder):
    """Point ngspice at the kit's compiled BSIM-CMG, one thread a run."""
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder, name="run", minutes=30):
    """Run a whole deck in its own folder. Returns the log's text; raises on any error or abort."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        write_init(folder)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = FATAL.search(text)
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: {bad[0].strip() if bad else f'exit code {done.returncode}'}; see {name}.log")
    return text


# A 'name = number' line, echoed or from .meas, which follows the value with its trig and targ times
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])")


def figures(text):
    """{name: value} of the log's 'name = number' lines, the last of a repeated name standing."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def measures(text):
    """{name: value} of the log's 'name = number' lines. A failed measure raises."""
    failed = re.findall(r"(?mi)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)
    if failed:
        raise SimulationError(f"measure {failed[0][0] or failed[0][1]} failed")
    return figures(text)
