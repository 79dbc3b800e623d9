# Sign check of the loop

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import check_sign  # noqa: E402

GOOD = {"lag_error_ps": 19.6, "lag_vctl_mv": -0.8, "lag_fine": 1.5, "lead_error_ps": -20.3, "lead_vctl_mv": 0.9, "lead_fine": -0.7}


def test_right_signs_pass():
    assert check_sign.judge(GOOD) == []


def test_each_swapped_sign_fails():
    for name in GOOD:
        figures = dict(GOOD, **{name: -GOOD[name]})
        failures = check_sign.judge(figures)
        assert len(failures) == 1 and name in failures[0]


def test_zero_and_missing_fail():
    assert check_sign.judge(dict(GOOD, lag_fine=0.0))
    figures = dict(GOOD)
    del figures["lead_vctl_mv"]
    assert "lead_vctl_mv is missing" in check_sign.judge(figures)


def test_reading_a_bench_log():
    text = (Path(__file__).resolve().parent / "cases" / "sign_command.log").read_text()
    figures = check_sign.read_figures(text)
    assert figures["lag_vctl_mv"] == pytest.approx(-0.81)
    assert check_sign.judge(figures) == []


def test_garbled_log_raises():
    with pytest.raises(ValueError):
        check_sign.read_figures("lag_fine = nan_value\n")
