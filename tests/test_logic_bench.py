# Logic bench: result reading, the cocotb harness's helpers and short whole runs

import copy
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "tb" / "cocotb")]
import harness  # noqa: E402
import logic_bench  # noqa: E402
import variants  # noqa: E402
from model import blocks, parameters as parameter_file  # noqa: E402

FIT = parameter_file.load(CASES / "model_parameters_tt.json")


def run_script(*arguments, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=environment, timeout=600)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line and not line.startswith(" "))}


# Case lists and results

def test_declared_cases_in_order():
    assert logic_bench.declared_cases(CASES / "logic_cases_short.py") == ["bias_wait", "oe_without_lock"]


def test_the_bench_declares_its_cases():
    names = logic_bench.declared_cases(ROOT / "tb" / "cocotb" / "logic_cases.py")
    assert len(names) >= 6 and "calibration_fails_high" in names and len(set(names)) == len(names)


def test_known_results():
    results = logic_bench.read_results(CASES / "logic_results_known.jsonl", ["first", "second"])
    assert [results[name]["passed"] for name in ("first", "second")] == [True, False]


@pytest.mark.parametrize("name", ["missing", "repeated", "garbled"])
def test_bad_results_fail(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(CASES / f"logic_results_{name}.jsonl", ["first", "second"])


def test_unknown_case_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(CASES / "logic_results_known.jsonl", ["first"])


def test_absent_results_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(tmp_path / "none.jsonl", ["first"])


# Rings moved for the edge cases

def test_scaled_ring_divides_every_frequency():
    scaled = variants.scaled_ring(FIT, 1.25)
    for band, fine in ((0, 0), (9, 512), (12, 1023), (15, 300)):
        assert blocks.frequency(scaled, band, fine) == pytest.approx(blocks.frequency(FIT, band, fine) / 1.25, rel=1e-12)
        assert blocks.kvf(scaled, band) == pytest.approx(blocks.kvf(FIT, band), rel=1e-12)


def test_target_above_mid_scale():
    moved, band = variants.above_mid_scale(FIT, 16, 0.005)
    assert blocks.frequency(moved, band, 512) * 1.005 == pytest.approx(16 * 250e6, rel=1e-9)


@pytest.mark.parametrize("share", [0.02, -0.02])
def test_target_beyond_range(share):
    moved = variants.beyond_range(FIT, 16, share)
    top = (1 << FIT["dco"]["band_bits"]) - 1
    edge = blocks.frequency(moved, top, 1023) if share > 0 else blocks.frequency(moved, 0, 0)
    assert edge * (1 + share) == pytest.approx(16 * 250e6, rel=1e-9)


# CALCFG band step

def test_band_step_joins_the_bands():
    step = harness.band_step_lsb(FIT)
    assert 150 < step < 400
    band = blocks.target_codes(FIT, 16)[0]
    joined = blocks.frequency(FIT, band + 1, 1023 - step) / blocks.frequency(FIT, band, 1023) - 1
    apart = blocks.frequency(FIT, band + 1, 512) / blocks.frequency(FIT, band, 512) - 1
    assert abs(joined) < 0.1 * apart


def test_band_step_without_overlap_fails():
    apart = copy.deepcopy(FIT)
    apart["dco"]["measured_bands"] = []
    apart["dco"]["span_fit"] = [1e-13, 0.0, 0.0]
    with pytest.raises(ValueError):
        harness.band_step_lsb(apart)


# Whole runs

def test_short_cases_give_known_counts(tmp_path):
    done = run_script("--cases", CASES / "logic_cases_short.py", "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["failures"] == 1 and values["cases"] == 2
    assert "case bias_wait: pass" in done.stdout and "case oe_without_lock: fail" in done.stdout


def test_missing_icarus_fails(tmp_path):
    done = run_script("--cases", CASES / "logic_cases_short.py", "--out", tmp_path, path=str(tmp_path))
    assert done.returncode != 0 and "iverilog is not installed" in done.stderr


def test_compile_failure_fails(tmp_path):
    root = tmp_path / "project"
    for folder in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / folder, root / folder)
    source = root / "rtl" / "pll_lock.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    done = run_script("--root", root, "--fit", CASES / "model_parameters_tt.json", "--cases",
                      CASES / "logic_cases_short.py", "--out", tmp_path / "run")
    assert done.returncode != 0 and "compile failed" in done.stderr


def test_missing_fit_fails(tmp_path):
    done = run_script("--fit", tmp_path / "none.json", "--cases", CASES / "logic_cases_short.py", "--out", tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr


def test_missing_cocotb_fails(tmp_path):
    # Without site-packages the interpreter has no cocotb, and the bench needs nothing else before it
    done = subprocess.run([sys.executable, "-S", str(SCRIPT), "--cases", str(CASES / "logic_cases_short.py"), "--out",
                           str(tmp_path)], capture_output=True, text=True, timeout=600)
    assert done.returncode != 0 and "cocotb is not installed" in done.stderr
