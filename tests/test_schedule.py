# Acquisition cycle model

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import schedule  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Proportional path and latency

def test_first_cycle_takes_the_proportional_share_off():
    errors, _ = schedule.simulate(0.2, 4, 0, 100.0, cycles=3)
    assert errors[1] == pytest.approx(80.0)


def test_held_offset_drifts_the_phase_by_its_share_of_the_period():
    errors, _ = schedule.simulate(0.0, 7, -3, 0.0, cycles=3, lsb_ps=1.0)
    assert errors[1] == pytest.approx(3.0)


def test_code_reaches_the_ring_after_the_latency():
    _, early = schedule.simulate(0.2, 0, 0, 100.0, cycles=6, latency=0)
    _, late = schedule.simulate(0.2, 0, 0, 100.0, cycles=6, latency=2)
    assert early[1] == pytest.approx(8.0)
    assert late[1] == pytest.approx(0.0) and late[3] == pytest.approx(8.0)


# Integral path signs and gain schedule

def test_lagging_div_raises_the_code_and_leading_div_lowers_it():
    _, rising = schedule.simulate(0.2, 3, 0, 100.0, cycles=5, latency=0)
    _, falling = schedule.simulate(0.2, 3, 0, -100.0, cycles=5, latency=0)
    assert rising[4] == pytest.approx(4.0)
    assert falling[4] == pytest.approx(-4.0)


def test_gain_halves_at_a_sign_change():
    # With no proportional path the code walks 4, then turns back at 2 LSB a cycle
    _, codes = schedule.simulate(0.0, 1, 0, 2.0, cycles=6, latency=0, lsb_ps=1.0)
    steps = np.diff(codes)
    assert steps[1] == pytest.approx(4.0)
    assert -2.0 in list(steps)
    assert -4.0 not in list(steps)


def test_bad_shift_is_refused():
    with pytest.raises(ValueError):
        schedule.simulate(0.2, 8, 0, 100.0)


# Fit

def test_fit_recovers_a_known_loop():
    errors, _ = schedule.simulate(0.23, 2, -12, 100.0, cycles=60, latency=2, fraction=0.25)
    found = schedule.fit(errors, 2, -12)
    assert found["gain"] == pytest.approx(0.23, abs=0.003)
    assert found["latency"] == 2
    assert found["rms_ps"] < 0.05


def test_fit_refuses_a_short_or_broken_run():
    with pytest.raises(measure.MeasureError):
        schedule.fit([100.0, 90.0, 80.0], 2, -12)
    with pytest.raises(measure.MeasureError):
        schedule.fit([100.0] * 5 + [np.nan] * 10, 2, -12)


def test_garbled_cycles_file_fails():
    with pytest.raises(measure.MeasureError):
        schedule.read_cycles(CASES / "cycles_garbled.csv")
    with pytest.raises(measure.MeasureError):
        schedule.read_cycles(CASES / "no_such_cycles.csv")


# Lock test on a trajectory

def test_settled_trajectory_locks_and_a_frozen_offset_does_not():
    settled, _ = schedule.locked(np.r_[np.linspace(100, 0, 20), 2 * np.sin(np.arange(55))])
    frozen, _ = schedule.locked(np.r_[np.linspace(100, 40, 20), np.full(55, 40.0)])
    assert settled and not frozen
