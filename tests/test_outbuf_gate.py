# Output gate pulse measurement

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import outbuf_gate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def pulses(highs, lows, edge=10 * PS, level=0.7, step=1 * PS):
    """Sampled clock whose high and low times, measured at half swing, are given in order."""
    corners = [(0.0, 0.0)]
    time = 50 * PS
    for high, low in zip(highs, lows):
        corners += [(time, 0.0), (time + edge, level)]
        time += high
        corners += [(time, level), (time + edge, 0.0)]
        time += low
    corners.append((time + edge, 0.0))
    points = np.array(corners)
    sampled = np.arange(0.0, points[-1, 0], step)
    return sampled, np.interp(sampled, points[:, 0], points[:, 1])


# Known widths

def test_known_waveform_from_file():
    time, value = outbuf_gate.read_waveform(CASES / "outbuf_gate_known.txt")
    highs, lows = outbuf_gate.pulse_widths(time, value, 0.35)
    assert highs == pytest.approx([80 * PS] * 4, abs=0.01 * PS)
    assert lows == pytest.approx([120 * PS] * 3, abs=0.01 * PS)


def test_high_and_low_times_are_not_swapped():
    time, value = pulses([60 * PS] * 5, [140 * PS] * 5)
    highs, lows = outbuf_gate.pulse_widths(time, value, 0.35)
    assert np.all(np.abs(highs - 60 * PS) < 0.1 * PS)
    assert np.all(np.abs(lows - 140 * PS) < 0.1 * PS)


def test_crossings_are_interpolated_between_samples():
    time, value = pulses([73 * PS] * 3, [127 * PS] * 3, step=4 * PS)
    highs, _ = outbuf_gate.pulse_widths(time, value, 0.35)
    assert highs == pytest.approx([73 * PS] * 3, abs=0.05 * PS)


def test_threshold_moves_the_measured_width():
    time, value = pulses([100 * PS] * 3, [100 * PS] * 3, edge=20 * PS)
    low_threshold, _ = outbuf_gate.pulse_widths(time, value, 0.14)
    high_threshold, _ = outbuf_gate.pulse_widths(time, value, 0.56)

    # Compare 20% and 80% of a 20 ps edge, which differ by 12 ps on each side of the pulse
    assert low_threshold[0] - high_threshold[0] == pytest.approx(24 * PS, abs=0.1 * PS)


# Shortest pulse wherever it lies

@pytest.mark.parametrize("position", [0, 2, 4])
def test_shortest_pulse_found_at_any_position(position):
    highs = [100 * PS] * 5
    highs[position] = 30 * PS
    time, value = pulses(highs, [100 * PS] * 5)
    measured, _ = outbuf_gate.pulse_widths(time, value, 0.35)
    assert measured.min() == pytest.approx(30 * PS, abs=0.1 * PS)
    assert int(np.argmin(measured)) == position


@pytest.mark.parametrize("order", [(30, 100, 100, 100), (100, 100, 100, 30)])
def test_shortest_gap_found_in_both_orders(order):
    lows = [value * PS for value in order] + [100 * PS]
    time, value = pulses([100 * PS] * 5, lows)
    _, measured = outbuf_gate.pulse_widths(time, value, 0.35)
    assert measured.min() == pytest.approx(30 * PS, abs=0.1 * PS)


def test_partial_phases_at_the_ends_are_left_out():
    time, value = pulses([100 * PS] * 3, [100 * PS] * 3)
    start = np.searchsorted(time, 100 * PS)
    highs, lows = outbuf_gate.pulse_widths(time[start:], value[start:], 0.35)
    assert highs.size == 2
    assert lows.size == 2
    assert highs.min() == pytest.approx(100 * PS, abs=0.1 * PS)


# Missing or garbled input

def test_no_crossing_raises():
    time = np.arange(0, 1e-9, 1 * PS)
    with pytest.raises(ValueError, match="never crosses"):
        outbuf_gate.pulse_widths(time, np.zeros_like(time), 0.35)


def test_empty_file_raises():
    with pytest.raises(ValueError, match="empty"):
        outbuf_gate.read_waveform(CASES / "outbuf_gate_empty.txt")


def test_missing_file_raises():
    with pytest.raises(ValueError, match="no such"):
        outbuf_gate.read_waveform(CASES / "outbuf_gate_absent.txt")


def test_nan_in_file_raises():
    time, value = outbuf_gate.read_waveform(CASES / "outbuf_gate_nan.txt")
    with pytest.raises(ValueError, match="NaN"):
        outbuf_gate.pulse_widths(time, value, 0.35)


def test_text_in_file_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0 0.0\n 1e-12 oops\n")
    with pytest.raises(ValueError, match="not a number"):
        outbuf_gate.read_waveform(path)


def test_backwards_time_raises():
    time, value = pulses([100 * PS] * 3, [100 * PS] * 3)
    time[10], time[11] = time[11], time[10]
    with pytest.raises(ValueError, match="backwards"):
        outbuf_gate.pulse_widths(time, value, 0.35)


def test_unequal_lengths_raise():
    with pytest.raises(ValueError):
        outbuf_gate.pulse_widths(np.arange(10.0), np.zeros(9), 0.35)


# Stray pulses and the oe waveform

def test_stray_pulse_found_only_after_oe_stays_low():
    oe_time = np.array([0.0, 1e-9, 1.02e-9, 2e-9, 2.02e-9, 4e-9])
    oe_value = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    rises = [1.2e-9, 2.3e-9, 3.5e-9]
    stray = outbuf_gate.stray_pulses(rises, oe_time, oe_value, 0.35, 0.4e-9)
    assert stray == [3.5e-9]


def test_toggles_are_seeded_and_spread_over_the_cycle():
    period = 200 * PS
    first = outbuf_gate.toggle_times(period)
    assert np.array_equal(first, outbuf_gate.toggle_times(period))
    assert first.size == outbuf_gate.TOGGLES
    assert np.all(np.diff(first) > outbuf_gate.GAP_CYCLES[0] * period - period)
    phases = (first / period) % 1.0
    assert phases.min() < 0.25 and phases.max() > 0.75


def test_oe_source_alternates_levels():
    line = outbuf_gate.oe_source([1e-9, 2e-9], 0.7)
    numbers = [float(field) for field in line.split("(")[1].rstrip(")").split()]
    levels = numbers[1::2]
    assert levels == [0.0, 0.0, 0.7, 0.7, 0.0]


def test_swept_toggles_step_evenly_through_the_phases():
    period = 200 * PS
    times = outbuf_gate.swept_times(period, 0.7, 0.9, count=5)
    phases = (times / period) % 1.0
    assert phases == pytest.approx([0.7, 0.75, 0.8, 0.85, 0.9])
    assert np.diff(times) == pytest.approx([4.05 * period] * 4)


# Start with oe low

def test_start_peak_stops_where_oe_first_rises():
    time = np.arange(0.0, 1e-9, 1 * PS)
    value = np.where((time > 100 * PS) & (time < 200 * PS), 0.7, 0.0)
    value = np.where(time > 600 * PS, 0.7, value)
    oe_time = np.array([0.0, 400e-12, 420e-12, 1e-9])
    oe_value = np.array([0.0, 0.0, 0.7, 0.7])
    peak, end = outbuf_gate.start_peak(time, value, oe_time, oe_value, 0.35)
    assert peak == pytest.approx(0.7)
    assert end == pytest.approx(420e-12)


def test_start_peak_ignores_pulses_after_oe_rises():
    time = np.arange(0.0, 1e-9, 1 * PS)
    value = np.where(time > 600 * PS, 0.7, 0.01)
    oe_time = np.array([0.0, 400e-12, 420e-12, 1e-9])
    oe_value = np.array([0.0, 0.0, 0.7, 0.7])
    peak, _ = outbuf_gate.start_peak(time, value, oe_time, oe_value, 0.35)
    assert peak == pytest.approx(0.01)


def test_start_peak_catches_a_runt_below_half_swing():
    time = np.arange(0.0, 1e-9, 1 * PS)
    value = 0.2 * np.exp(-(((time - 150 * PS) / (20 * PS)) ** 2))
    oe_time = np.array([0.0, 400e-12, 420e-12, 1e-9])
    oe_value = np.array([0.0, 0.0, 0.7, 0.7])
    peak, _ = outbuf_gate.start_peak(time, value, oe_time, oe_value, 0.35)
    assert peak > outbuf_gate.START_SHARE * 0.7


def test_start_peak_refuses_oe_high_at_the_start():
    time = np.arange(0.0, 1e-9, 1 * PS)
    with pytest.raises(ValueError, match="starts high"):
        outbuf_gate.start_peak(time, np.zeros_like(time), np.array([0.0, 1e-9]), np.array([0.7, 0.7]), 0.35)


def test_ring_can_start_high(monkeypatch):
    corner = {"process": "tt", "vdd": 0.7, "temp": 27, "params": {"rfactor": 1, "cfactor": 1, "wire": 1}}
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    low = outbuf_gate.build_deck(5e9, [1e-9], 2e-9, corner)
    high = outbuf_gate.build_deck(5e9, [1e-9], 2e-9, corner, ring_start="high")
    assert "PULSE(0 {ringtop} " in low
    assert "PULSE({ringtop} 0 " in high
    assert ".ic" not in high
