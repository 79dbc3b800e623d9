# Sampler sweep

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bbpd_sweep as sweep  # noqa: E402
import pfd_mismatch  # noqa: E402

VDD = 0.7


def model(skews, after_lag, after_lead):
    """Pins and decisions of a sampler that flips at after_lag or after_lead ps, by its last decision."""
    cycles = sweep.pattern(skews)
    leads, previous = [], False
    for skew in cycles:
        previous = skew < (after_lead if previous else after_lag)
        leads.append(previous)
    return cycles, leads


def test_pattern_decides_each_skew_after_both_sides():
    assert sweep.pattern([1.0, 2.0], far=20) == [20, 20, 1.0, -20, 1.0, 20, 2.0, -20, 2.0]


def test_known_switching_points():
    skews = list(np.arange(-2, 4.01, 0.5))
    pins, leads = model(skews, 0.3, 1.4)
    found = sweep.switching_points(skews, pins, leads)
    assert found["after_lag"] == (0.0, 0.5)
    assert found["after_lead"] == (1.0, 1.5)


def test_sides_are_not_swapped():
    skews = list(np.arange(-2, 4.01, 0.5))
    pins, leads = model(skews, 1.4, 0.3)
    found = sweep.switching_points(skews, pins, leads)
    assert found["after_lag"] == (1.0, 1.5)
    assert found["after_lead"] == (0.0, 0.5)


def test_a_sweep_that_misses_the_flip_has_an_open_side():
    skews = [2.0, 3.0]
    pins, leads = model(skews, 0.3, 1.4)
    assert sweep.switching_points(skews, pins, leads) == {"after_lag": (None, 2.0), "after_lead": (None, 2.0)}


@pytest.mark.parametrize("change", ["short", "far", "order"])
def test_garbled_runs_fail(change):
    skews = list(np.arange(-2, 4.01, 0.5))
    pins, leads = model(skews, 0.3, 1.4)
    if change == "short":
        pins = pins[:-1]
    elif change == "far":
        leads[1] = True
    else:
        leads[2], leads[6] = False, True
    with pytest.raises(sweep.SweepError):
        sweep.switching_points(skews, pins, leads)


def test_decisions_are_read_at_the_end_of_each_cycle():
    time = np.arange(0, pfd_mismatch.START + 3 * pfd_mismatch.PERIOD, 1e-12)
    early = np.zeros_like(time)
    early[(time > pfd_mismatch.START + pfd_mismatch.PERIOD + 40e-12) & (time < pfd_mismatch.START + 2 * pfd_mismatch.PERIOD + 40e-12)] = VDD
    # A decision that only resolves after ref falls counts as slow
    early[(time > pfd_mismatch.START + 2 * pfd_mismatch.PERIOD + 0.6e-9)] = VDD
    leads, resolved = sweep.decisions({"time": time, "v(early)": early}, 3, VDD)
    assert leads == [False, True, True]
    assert resolved == [True, True, False]


def clocked(leads, delay_rise, delay_fall, step=0.5e-12):
    """ref with an edge per cycle, and early that follows leads after the given delays in ps."""
    count = len(leads)
    time = np.arange(0, pfd_mismatch.START + (count + 0.5) * pfd_mismatch.PERIOD, step)
    ref = np.zeros_like(time)
    early = np.zeros_like(time)
    level = False
    for cycle, lead in enumerate(leads):
        edge = pfd_mismatch.START + cycle * pfd_mismatch.PERIOD + 20e-12
        ref[(time >= edge) & (time < edge + pfd_mismatch.HIGH)] = VDD
        if lead != level:
            at = edge + (delay_rise if lead else delay_fall) * 1e-12
            early[time >= at] = VDD if lead else 0
            level = lead
    return {"time": time, "v(ref)": ref, "v(early)": early}


def test_clock_to_output_of_known_delays():
    leads = [False, True, True, False, True, False]
    cycles = [20, -20, -20, 20, -20, 20]
    rise, fall = sweep.clock_to_output(clocked(leads, 24.0, 31.0), leads, cycles, VDD)
    assert rise == pytest.approx(24.0, abs=0.6)
    assert fall == pytest.approx(31.0, abs=0.6)


def test_clock_to_output_skips_cycles_near_the_switching_point():
    leads = [False, True, False, True, False]
    cycles = [20, 0.5, 20, -20, 20]
    table = clocked(leads, 24.0, 31.0)
    # A slow decision at 0.5 ps: early rises 200 ps after its edge
    edge = pfd_mismatch.START + pfd_mismatch.PERIOD + 20e-12
    table["v(early)"][(table["time"] >= edge) & (table["time"] < edge + 200e-12)] = 0
    rise, fall = sweep.clock_to_output(table, leads, cycles, VDD)
    assert rise == pytest.approx(24.0, abs=0.6)
    assert fall == pytest.approx(31.0, abs=0.6)


def test_clock_to_output_needs_both_edges():
    leads = [False, True, True]
    with pytest.raises(sweep.SweepError):
        sweep.clock_to_output(clocked(leads, 24.0, 31.0), leads, [20, -20, -20], VDD)
    with pytest.raises(sweep.SweepError):
        sweep.clock_to_output(clocked([False, True, False], 24.0, 31.0), [False, True, True], [20, -20, 20], VDD)
