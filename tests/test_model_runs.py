# Model bench: figures of the closed runs

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
import logic_bench  # noqa: E402
import model_bench  # noqa: E402
from model import analysis, parameters as parameter_file  # noqa: E402

FIT = parameter_file.load(CASES / "model_parameters_tt.json")


def known_runs():
    return model_bench.read_runs(CASES / "closed_runs_known.jsonl")


def test_known_runs():
    values, (low, high) = model_bench.run_figures(FIT, known_runs())
    assert values["cold_start_us"] == pytest.approx(5.2) and values["cold_start_worst_n"] == 13
    assert values["relock_us"] == pytest.approx(1.2)
    assert (values["relock_worst_from_n"], values["relock_worst_to_n"]) == (13, 12)
    assert values["unlocked_runs"] == 0 and values["closed_runs"] == 4
    assert low == pytest.approx(analysis.bandwidth(FIT, 16, 9) / 1e6) and low == pytest.approx(6.71, abs=0.01)
    assert high == pytest.approx(9.83, abs=0.01)
    assert (values["bandwidth_low_band"], values["bandwidth_low_icp"]) == (9, 16)
    assert (values["bandwidth_high_band"], values["bandwidth_high_icp"]) == (12, 23)


def test_worst_cases_in_either_order():
    forward, _ = model_bench.run_figures(FIT, known_runs())
    backward, bandwidths = model_bench.run_figures(FIT, known_runs()[::-1])
    assert forward == backward and bandwidths[0] < bandwidths[1]


def test_unlocked_run_counts_as_its_limit():
    runs = known_runs()
    runs[2] = dict(runs[2], cycles=None)
    del runs[2]["lock"]
    values, _ = model_bench.run_figures(FIT, runs)
    assert values["relock_us"] == pytest.approx(2.0) and values["unlocked_runs"] == 1


def test_peaking_is_the_largest():
    slow = copy.deepcopy(FIT)
    slow["network"]["capacitance_f"] *= 1000
    values, (low, _) = model_bench.run_figures(slow, known_runs())
    assert values["peaking_db"] == pytest.approx(max(analysis.peaking(slow, 16, 9), analysis.peaking(slow, 23, 12)))
    assert values["peaking_db"] > 10 and low < 7


def test_failed_calibrations_give_no_loop():
    values, bandwidths = model_bench.run_figures(FIT, model_bench.read_runs(CASES / "closed_runs_cal_fail.jsonl"))
    assert bandwidths == (0.0,) and "peaking_db" not in values
    assert values["cold_start_us"] == pytest.approx(10.0) and values["unlocked_runs"] == 4


@pytest.mark.parametrize("name", ["unfinished", "garbled"])
def test_bad_runs_fail(name):
    with pytest.raises(logic_bench.BenchError):
        model_bench.read_runs(CASES / f"closed_runs_{name}.jsonl")


def test_absent_runs_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        model_bench.read_runs(tmp_path / "none.jsonl")


def test_runs_without_a_relock_fail(tmp_path):
    path = tmp_path / "runs.jsonl"
    lines = [line for line in (CASES / "closed_runs_known.jsonl").read_text().splitlines()
             if json.loads(line).get("run") != "relock"]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic_bench.BenchError):
        model_bench.run_figures(FIT, model_bench.read_runs(path))
