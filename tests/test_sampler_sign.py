# Sampler sign bench

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sampler_sign as bench  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.665


def readings(lag, lead):
    return {name: (lead if leads else lag) for name, leads in bench.READINGS.items()}


def test_a_right_sampler_has_no_error():
    assert bench.sign_errors(readings(0.0, VDD), VDD) == []


def test_a_swapped_sampler_has_every_error():
    assert len(bench.sign_errors(readings(VDD, 0.0), VDD)) == len(bench.READINGS)


def test_each_wrong_reading_is_named():
    for name, lead in bench.READINGS.items():
        measured = readings(0.0, VDD) | {name: 0.0 if lead else VDD}
        assert bench.sign_errors(measured, VDD) == [name]


def test_a_drooping_decision_counts_as_wrong():
    measured = readings(0.0, VDD) | {"lead_lag_end": 0.6 * VDD, "lag_lead_mid": 0.4 * VDD}
    assert sorted(bench.sign_errors(measured, VDD)) == ["lag_lead_mid", "lead_lag_end"]
    measured = readings(0.0, VDD) | {"lead_lag_end": 0.75 * VDD, "lag_lead_mid": 0.25 * VDD}
    assert bench.sign_errors(measured, VDD) == []


@pytest.mark.parametrize("measured", [
    {name: value for name, value in readings(0.0, VDD).items() if name != "lag_lead_end"},
    readings(0.0, VDD) | {"lead_lead_mid": 7.0},
    readings(0.0, VDD) | {"lag_lag_mid": float("nan")},
])
def test_missing_or_garbled_readings_fail(measured):
    with pytest.raises(bench.BenchError):
        bench.sign_errors(measured, VDD)


def test_skews_must_have_their_set_signs():
    assert bench.skews_ps({"sampler_skew_lag_ps": 20.1, "sampler_skew_lead_ps": -19.8}) == (20.1, -19.8)
    with pytest.raises(bench.BenchError):
        bench.skews_ps({"sampler_skew_lag_ps": -19.8, "sampler_skew_lead_ps": 20.1})
    with pytest.raises(bench.BenchError):
        bench.skews_ps({"sampler_skew_lag_ps": 20.1})


def test_a_recorded_log_is_judged():
    measured = spice.measures((CASES / "sampler_sign.log").read_text())
    assert bench.skews_ps(measured) == pytest.approx((20.127, -19.804), abs=0.001)
    assert bench.sign_errors(measured, VDD) == []
