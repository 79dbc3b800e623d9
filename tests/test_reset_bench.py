# Reset bench: log reading and whole runs

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import reset_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "reset_bench.py"

def copy_project(destination):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, destination / folder)
    return destination


def run_script(root, folder, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT), "--root", str(root), "--out", str(folder)],
                          capture_output=True, text=True, env=environment, timeout=600)


# Known logs

def test_clean_log():
    assert reset_bench.parse_log((CASES / "reset_log_clean.txt").read_text()) == (0, 12)


def test_log_with_unknown_bits_gives_the_distinct_count():
    assert reset_bench.parse_log((CASES / "reset_log_unknown.txt").read_text()) == (35, 12)


@pytest.mark.parametrize("name", ["reset_log_unfinished.txt", "reset_log_miscounted.txt",
                                  "reset_log_inconsistent.txt", "reset_log_garbled.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(reset_bench.BenchError):
        reset_bench.parse_log((CASES / name).read_text())


def test_empty_log_fails():
    with pytest.raises(reset_bench.BenchError):
        reset_bench.parse_log("")


def test_too_few_checks_fail():
    text = "".join(f"check {index}: 0 unknown\n" for index in range(3)) + "checks 3\nunknown_outputs 0\nreset test complete\n"
    with pytest.raises(reset_bench.BenchError):
        reset_bench.parse_log(text)


# Whole runs

def test_controller_has_no_unknown_output(tmp_path):
    result = run_script(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def test_register_without_reset_gives_6_unknown_bits(tmp_path):
    root = copy_project(tmp_path / "project")
    sequencer = root / "rtl" / "pll_sequencer.sv"
    text = sequencer.read_text()
    assert "            icp              <= 6'd21;\n" in text
    sequencer.write_text(text.replace("            icp              <= 6'd21;\n", "", 1))
    result = run_script(root, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 6" in result.stdout.splitlines()


def test_missing_icarus_fails(tmp_path):
    result = run_script(ROOT, tmp_path / "run", path=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr


def test_compile_failure_fails(tmp_path):
    root = copy_project(tmp_path / "project")
    shutil.copy(CASES / "reset_tb_broken.sv", root / "tb" / "tb_pll_reset.sv")
    result = run_script(root, tmp_path / "run")
    assert result.returncode != 0
    assert "compile failed" in result.stderr


def test_testbench_without_summary_fails(tmp_path):
    root = copy_project(tmp_path / "project")
    shutil.copy(CASES / "reset_tb_silent.sv", root / "tb" / "tb_pll_reset.sv")
    result = run_script(root, tmp_path / "run")
    assert result.returncode != 0
    assert "no completion line" in result.stderr
