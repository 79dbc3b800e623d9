# Bring-up script: report lines and whole sessions

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "bringup.py"
sys.path.insert(0, str(ROOT / "scripts"))
import bringup  # noqa: E402

REGISTERS = {"CTRL": 3, "DIVN": 16, "STATUS": 0x505, "BAND": 25, "FINE": 587, "ICP": 22, "CALCFG": 0x1130086,
             "LOOPCFG": 0x2670, "COUNT": 64, "TRIMUP": 262, "TRIMDN": 223, "state": "locked"}


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=600)


def test_report_decodes_status():
    lines = bringup.report([{"ratio": 16, "cycles": 1185, "registers": REGISTERS}])
    assert lines[0] == "N 16: 1185 cycles (4.74 us)"
    assert "lock 1, lol 0, cal_done 1, cal_fail 0, fine_sat 0" in lines[1]
    assert "BAND 25, FINE 587, ICP 22" in lines[2]


def test_report_of_a_failed_calibration():
    failed = dict(REGISTERS, STATUS=0x608, state="calibration failed")
    lines = bringup.report([{"ratio": 20, "cycles": None, "registers": failed}])
    assert lines[0] == "N 20: not locked"
    assert "lock 0, lol 0, cal_done 0, cal_fail 1" in lines[1]


def test_session_locks_at_16(tmp_path):
    done = run_script(16, "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "state locked, lock 1" in done.stdout and "ICP 24" in done.stdout and "DIVN 16" in done.stdout


def test_refused_ratio_fails(tmp_path):
    done = run_script(25, "--out", tmp_path)
    assert done.returncode == 1 and "PSLVERR" in done.stderr


def test_missing_fit_fails(tmp_path):
    done = run_script(16, "--fit", tmp_path / "none.json", "--out", tmp_path)
    assert done.returncode == 1 and "missing" in done.stderr
