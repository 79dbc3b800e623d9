# Loop bench measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(frequency, duration, step=1e-12, delay=0.0, duty=0.5):
    time = np.arange(0, duration, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


# Crossings and frequency

def test_frequency_of_a_known_clock():
    time, value = square(4.0e9, 5e-9)
    edges = measure.crossings(time, value, 0.35)
    assert measure.frequency(edges) == pytest.approx(4.0e9, rel=1e-3)


def test_rising_and_falling_edges_are_not_swapped():
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    value = np.array([0, 0, 1, 1, 0, 0], dtype=float)
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1.5])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([3.5])


def test_garbled_waveforms_raise():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, math.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# Phase error

def test_phase_error_sign_and_size():
    reference = np.arange(10) * 4e-9 + 1e-9
    lagging = reference + 30e-12
    times, errors = measure.phase_errors(reference, lagging)
    assert errors == pytest.approx(np.full(10, 30e-12))
    _, errors = measure.phase_errors(reference, reference - 30e-12)
    assert errors == pytest.approx(np.full(10, -30e-12))


def test_phase_error_skips_edges_without_a_partner():
    reference = np.arange(10) * 4e-9
    divided = reference[5:] + 5e-12
    times, errors = measure.phase_errors(reference, divided)
    assert times == pytest.approx(reference[5:])


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(np.arange(5) * 4e-9, [100e-9])


# Lock decision

def settling(count=75, start=100e-12, rate=0.8, final=2e-12):
    return final + (start - final) * rate ** np.arange(count)


def dither(count=75):
    return np.arange(count) % 2


def test_settled_loop_is_locked():
    locked, settled = measure.lock(settling(), dither())
    assert locked
    # 98 ps decays below 10 ps after ln(10/98)/ln(0.8) = 10.2 cycles.
    assert settled == 11


def test_slow_loop_is_not_locked():
    locked, settled = measure.lock(settling(rate=0.97), dither())
    assert not locked
    assert settled > 75 - 40


def test_offset_lock_is_not_locked():
    locked, _ = measure.lock(settling(final=40e-12), dither())
    assert not locked
    locked, _ = measure.lock(settling(final=-40e-12), dither())
    assert not locked


def test_one_sided_sampler_is_not_locked():
    locked, _ = measure.lock(settling(), np.ones(75))
    assert not locked
    locked, _ = measure.lock(settling(), np.zeros(75))
    assert not locked


def test_late_disturbance_is_found_in_either_order():
    errors = settling()
    errors[60] += 30e-12
    locked, settled = measure.lock(errors, dither())
    assert settled == 61 and not locked
    errors = settling()
    errors[20] += 30e-12
    locked, settled = measure.lock(errors, dither())
    assert settled == 21 and locked


def test_short_or_garbled_lock_input_raises():
    with pytest.raises(measure.MeasureError):
        measure.lock(settling(count=30), dither(30))
    errors = settling()
    errors[3] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.lock(errors, dither())


# Reference spur

def modulated_edges(carrier, reference, beta, count=800, phase=0.3):
    """Edges of a clock whose phase carries beta radians of modulation at the reference frequency."""
    edges = np.arange(count) / carrier
    for _ in range(3):
        edges = np.arange(count) / carrier - beta / (2 * math.pi * carrier) * np.sin(2 * math.pi * reference * edges + phase)
    return edges


def test_spur_of_known_modulation():
    # beta = 0.02 rad gives sidebands of 0.01, which is -40 dBc.
    edges = modulated_edges(5e9, 250e6, 0.02)
    assert measure.spur_dbc(edges, 250e6) == pytest.approx(-40.0, abs=0.1)
    edges = modulated_edges(5e9, 250e6, 0.04)
    assert measure.spur_dbc(edges, 250e6) == pytest.approx(-33.98, abs=0.1)


def test_spur_ignores_other_frequencies():
    edges = modulated_edges(5e9, 125e6, 0.04)
    assert measure.spur_dbc(edges, 250e6) < -60


def test_spur_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(10) * 2e-10, 250e6)
    edges = modulated_edges(5e9, 250e6, 0.02)
    edges[40] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(edges, 250e6)


# Power

def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.power_mw(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1)
    assert measure.power_mw(time, current, 0.7, 0, 10e-9) == pytest.approx(1.4, rel=1e-3)


def test_power_rejects_a_bad_window_or_sign():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, -np.ones(101) * 1e-3, 0.7, 5e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, np.ones(101) * 1e-3, 0.7, 0, 10e-9)


# Recorded waveform from a file

def test_table_from_a_case_file():
    table = measure.read_table(CASES / "wrdata_clock.txt", ["time", "v(div)"])
    edges = measure.crossings(table["time"], table["v(div)"], 0.35)
    assert edges == pytest.approx([1.5e-9, 5.5e-9])


def test_garbled_or_missing_tables_raise():
    for name in ("wrdata_garbled.txt", "wrdata_ragged.txt", "wrdata_nan.txt", "no_such_file.txt"):
        with pytest.raises(measure.MeasureError):
            measure.read_table(CASES / name, ["time", "v(div)"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_clock.txt", ["time", "v(ref)"])


# Sign run: step change and trend

def test_step_change_of_a_known_step_in_both_directions():
    rising = np.r_[np.full(5, 0.30), np.full(5, 0.32)]
    assert measure.step_change(rising, 5) == pytest.approx(0.02)
    assert measure.step_change(rising[::-1], 5) == pytest.approx(-0.02)


def test_step_change_compares_after_with_before_and_not_the_reverse():
    values = np.array([1.0, 1.0, 4.0, 4.0])
    assert measure.step_change(values, 2) == pytest.approx(3.0)


def test_step_change_out_of_range_or_nan_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_change(np.ones(4), 1)
    with pytest.raises(measure.MeasureError):
        measure.step_change(np.array([1.0, np.nan, 2.0, 2.0]), 2)


def test_trend_of_a_known_ramp_and_its_reverse():
    ramp = 460 + 0.5 * np.arange(12)
    assert measure.trend(ramp, 2, 8) == pytest.approx(3.5)
    assert measure.trend(ramp[::-1], 2, 8) == pytest.approx(-3.5)


def test_trend_reads_a_dithered_code_by_its_drift():
    # A falling code whose dither leaves it where it was four cycles earlier
    code = np.array([464, 465, 464, 464, 464, 463, 464, 463], dtype=float)
    assert code[4] - code[0] == 0
    assert measure.trend(code, 0, 8) == pytest.approx(-1.25)


def test_trend_out_of_range_or_nan_fails():
    with pytest.raises(measure.MeasureError):
        measure.trend(np.arange(6.0), 2, 8)
    with pytest.raises(measure.MeasureError):
        measure.trend(np.arange(6.0), 0, 2)
    with pytest.raises(measure.MeasureError):
        measure.trend(np.r_[np.arange(5.0), np.nan, np.arange(5.0)], 2, 8)
