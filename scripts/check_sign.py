# Sign check of the loop on transistors

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each reference step and the direction its correction must take
EXPECTED = {
    "lag_error_ps": +1,
    "lag_vctl_mv": -1,
    "lag_fine": +1,
    "lead_error_ps": -1,
    "lead_vctl_mv": +1,
    "lead_fine": -1,
}


def read_figures(text):
    """{name: value} of the 'name = number' lines that the loop bench prints."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is not a number") from None
    return found


def judge(figures):
    """The failures, as sentences. A missing, zero or wrong-signed figure fails."""
    failures = []
    for name, sign in EXPECTED.items():
        if name not in figures:
            failures.append(f"{name} is missing")
        elif not figures[name] * sign > 0:
            failures.append(f"{name} = {figures[name]:g} should be {'positive' if sign > 0 else 'negative'}")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Run the sign bench at tt and check each correction's sign")
    parser.add_argument("--out", default="build/sign-tt")
    arguments = parser.parse_args()

    # Run the bench through signoff, which supplies the corner and the cells
    print("sign: running the sign bench at tt", flush=True)
    command = ["signoff", "sim", "signoff/pll.toml", "sign", "--corner", "tt", "--out", arguments.out]
    done = subprocess.run(command, cwd=ROOT, text=True, capture_output=True)
    print(done.stdout[-3000:], flush=True)
    logs = sorted((ROOT / arguments.out).glob("spec/sign/tt*/command.log"))
    if done.returncode != 0 or len(logs) != 1:
        print(f"sign: FAIL, the run did not complete ({len(logs)} logs, exit {done.returncode})")
        return 1
    figures = read_figures(logs[0].read_text())
    failures = judge(figures)
    for name in EXPECTED:
        if name in figures:
            print(f"sign: {name} = {figures[name]:.4g}")
    if failures:
        print("sign: FAIL, " + "; ".join(failures))
        return 1
    print("sign: PASS, vctl and the fine code correct both steps in the right direction")
    return 0


if __name__ == "__main__":
    sys.exit(main())
