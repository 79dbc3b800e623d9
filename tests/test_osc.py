# Oscillator bench measurements

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import osc  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "osc.py"


def clock(frequency, duration, step=1e-12, high=0.6, edge=10e-12):
    """A trapezoid clock from 0 to high with linear edges, sampled every step."""
    time = np.arange(0, duration, step)
    phase = (time * frequency) % 1.0
    rise = edge * frequency
    value = np.clip(np.minimum(phase / rise, (0.5 + rise - phase) / rise), 0, 1) * high
    return time, value


def bands(bottom=2e9, ratio=1.05, step=1e-4):
    """Band edges that rise by ratio from band to band, with every fine code a step of 0.01% above the last."""
    found = {}
    for band in range(osc.BANDS):
        for code in (0, osc.FULL):
            found[f"band{band}_fine{code}"] = bottom * ratio ** band * (1 + step) ** code
        for code in (code for pair in osc.CARRIES + [osc.LAST] for code in pair):
            found[f"band{band}_carry_fine{code}"] = bottom * ratio ** band * (1 + step) ** code
    for band in osc.GAIN_BANDS:
        found[f"band{band}_fine{osc.MIDDLE}_vctl_minus10mv"] = 3.01e9
        found[f"band{band}_fine{osc.MIDDLE}_vctl_plus10mv"] = 2.99e9
    return found


# Frequency of a window

def test_frequency_of_a_known_clock():
    time, value = clock(4.0e9, 5e-9)
    frequency, cycles = osc.window_frequency(time, value, 1e-9, 4e-9)
    assert frequency == pytest.approx(4.0e9, rel=1e-6)
    assert cycles == 11


def test_frequency_of_a_slow_clock_is_not_doubled():
    time, value = clock(1.0e9, 10e-9)
    frequency, cycles = osc.window_frequency(time, value, 0.3e-9, 9.9e-9)
    assert frequency == pytest.approx(1.0e9, rel=1e-6)
    assert cycles == 8


def test_flat_or_garbled_windows_fail():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        osc.window_frequency(time, np.full(time.size, 0.3), 0, 2e-9)
    time, value = clock(4.0e9, 2e-9)
    value[700] = math.nan
    with pytest.raises(measure.MeasureError):
        osc.window_frequency(time, value, 0, 2e-9)
    with pytest.raises(measure.MeasureError):
        osc.window_frequency(time, value, 3e-9, 4e-9)


def test_a_window_short_of_its_cycles_fails():
    time, value = clock(2.0e9, 4e-9)
    walk = [osc.Step("one", 0, 0, count=2), osc.Step("two", 0, 0, count=5)]
    times = [(0, 0.2e-9, 2e-9), (2e-9, 2.2e-9, 4e-9)]
    with pytest.raises(osc.BenchError):
        osc.frequencies(time, value, walk, times)
    walk[1].count = 2
    found = osc.frequencies(time, value, walk, times)
    assert found["two"] == pytest.approx(2.0e9, rel=1e-6)


# Figures

def test_least_overlap_is_found_in_either_place():
    for narrow in (3, 27):
        found = bands()
        found[f"band{narrow}_fine{osc.FULL}"] = found[f"band{narrow + 1}_fine0"] * 1.02
        result, _, _ = osc.figures(found)
        assert result["overlap_min_pct"] == pytest.approx(2.0)
        assert result["overlap_min_band"] == narrow
    assert osc.figures(bands())[0]["overlap_min_pct"] == pytest.approx(100 * (1.0001 ** osc.FULL / 1.05 - 1))


def test_range_ends():
    result, _, _ = osc.figures(bands())
    assert result["fmin_ghz"] == pytest.approx(2.0)
    assert result["fmax_ghz"] == pytest.approx(2.0 * 1.05 ** osc.TOP * 1.0001 ** osc.FULL)


def test_largest_fine_step_by_size_and_a_falling_carry():
    found = bands()
    base = found["band0_fine0"]
    found["band0_carry_fine512"] = found["band0_carry_fine511"] * 1.0006
    result, largest, _ = osc.figures(found)
    assert largest == "band0_fine511_to_512"
    assert result["fine_step_max_pct"] == pytest.approx(0.06)
    assert result["fine_step_min_pct"] == pytest.approx(0.01)
    found["band0_carry_fine512"] = found["band0_carry_fine511"] * 0.9993
    found[f"band{osc.TOP}_carry_fine256"] = found[f"band{osc.TOP}_carry_fine255"] * 1.0004
    result, largest, _ = osc.figures(found)
    assert largest == "band0_fine511_to_512"
    assert result["fine_step_max_pct"] == pytest.approx(0.07)
    assert result["fine_step_min_pct"] == pytest.approx(-0.07)
    assert base == found["band0_fine0"]


def test_bands_that_fall_are_flagged():
    found = bands()
    assert osc.figures(found)[0]["bands_rising"] == 1
    found["band17_fine0"] = found["band16_fine0"] * 0.99
    assert osc.figures(found)[0]["bands_rising"] == 0


def test_gain_sign_and_size():
    # 1% faster over 20 mV of lower vctl is 0.5 per volt
    assert osc.gain(3.015e9, 2.985e9) == pytest.approx(0.5)
    assert osc.gain(2.985e9, 3.015e9) == pytest.approx(-0.5)


def test_target_code_takes_the_band_nearest_its_middle():
    found = {}
    for band in range(osc.BANDS):
        low, high = 1e9 + band * 0.25e9, 1.5e9 + band * 0.25e9
        found[f"band{band}_fine0"] = low
        found[f"band{band}_fine{osc.FULL}"] = high
        for code in (code for pair in osc.CARRIES for code in pair):
            found[f"band{band}_carry_fine{code}"] = low * (high / low) ** (code / osc.FULL)
    # 5 GHz lies in bands 14 to 16; band 15 spans 4.75 to 5.25 GHz, with 5 GHz nearest its middle
    band, fine = osc.target_code(found)
    assert band == 15
    assert fine == pytest.approx(math.log(5 / 4.75) / math.log(5.25 / 4.75) * osc.FULL, abs=2)
    assert osc.target_code(found, target=20e9) is None


def test_target_code_follows_the_measured_fine_curve():
    found = {}
    for band in range(osc.BANDS):
        low = 1e9 * 1.07 ** band
        found[f"band{band}_fine0"] = low
        found[f"band{band}_fine{osc.FULL}"] = low * 1.2
        # The upper half of the code gives three quarters of the span
        for code in (code for pair in osc.CARRIES for code in pair):
            share = code / osc.FULL / 2 if code < 512 else 0.25 + 0.75 * (code - 511.5) / 511.5
            found[f"band{band}_carry_fine{code}"] = low * 1.2 ** share
    band = 23
    found[f"band{band}_fine0"], found[f"band{band}_fine{osc.FULL}"] = 4.5e9, 5.4e9
    assert osc.target_code(found) == (band, pytest.approx(511.5 + (math.log(5 / 4.5) / math.log(1.2) - 0.25) / 0.75 * 511.5, abs=3))


def test_a_fine_curve_that_falls_fails():
    found = bands()
    found[f"band{osc.TOP}_carry_fine512"] = found[f"band{osc.TOP}_carry_fine255"] * 0.999
    found[f"band{osc.TOP}_carry_fine511"] = found[f"band{osc.TOP}_carry_fine255"] * 0.999
    found["band28_fine0"], found["band28_fine1023"] = 4.5e9, 5.5e9
    with pytest.raises(osc.BenchError):
        osc.target_code(found)


# Schedule and sources

def test_schedule_follows_the_period_model():
    speed = osc.Speed(100e-12, 500e-12)
    assert speed.period(osc.TOP, osc.FULL) == pytest.approx(100e-12)
    assert speed.period(0, 0) == pytest.approx(500e-12)
    walk = [osc.Step("top", osc.TOP, osc.FULL, settle=2, count=4), osc.Step("bottom", 0, 0, settle=2, count=4)]
    times = osc.schedule(walk, speed, 2e-12)
    first, second = times
    assert second[0] == first[2]
    assert first[1] - first[0] == pytest.approx(200e-12)
    assert second[1] - second[0] == pytest.approx(1000e-12)
    assert second[2] - second[1] > osc.MARGIN * 5 * 500e-12
    for start, _, stop in times:
        steps = (stop - start) / 2e-12
        assert abs(steps - round(steps)) > 0.1


def test_bit_source_moves_at_step_starts():
    times = [(0, 0, 1e-9), (1e-9, 1.1e-9, 2e-9), (2e-9, 2.1e-9, 3e-9), (3e-9, 3.1e-9, 4e-9)]
    source, resistor = osc.bit_source("band4", [0, 1, 1, 0], times, 0.7)
    words = source.split("pwl(")[1].rstrip(")").split()
    points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((1e-9, 0.0))
    assert points[2] == pytest.approx((1e-9 + osc.EDGE, 0.7))
    assert points[3] == pytest.approx((3e-9, 0.7))
    assert points[4] == pytest.approx((3e-9 + osc.EDGE, 0.0))
    assert resistor == "rband4 band4_src band4 1000"


def test_walk_holds_every_band_edge_and_carry():
    walk = [item for bands in osc.SEGMENTS for item in osc.walk_steps(bands) if item.name != "start"]
    names = [item.name for item in walk]
    assert len(names) == len(set(names))
    assert [band for bands in osc.SEGMENTS for band in bands] == list(range(osc.BANDS))
    for band in range(osc.BANDS):
        assert f"band{band}_fine0" in names and f"band{band}_fine{osc.FULL}" in names
    for band in (0, osc.TOP):
        for low, high in osc.CARRIES + [osc.LAST] * (band == osc.TOP):
            assert names.index(f"band{band}_carry_fine{high}") == names.index(f"band{band}_carry_fine{low}") + 1
    for band in osc.GAIN_BANDS:
        assert names.index(f"band{band}_fine{osc.MIDDLE}_vctl_plus10mv") == names.index(f"band{band}_fine{osc.MIDDLE}_vctl_minus10mv") + 1


def test_walk_crosses_each_band_from_where_it_entered():
    walk = osc.walk_steps()
    assert walk[0].name == "start" and walk[0].count == 0
    ends = [item for item in walk[1:] if item.fine in (0, osc.FULL) and item.offset == 0]
    for before, after in zip(ends, ends[1:]):
        # Only one of band and fine moves from one end to the next
        assert (before.band == after.band) != (before.fine == after.fine)
    assert [item.fine for item in ends[:4]] == [0, osc.FULL, osc.FULL, 0]


def test_carries_wait_out_their_moves():
    top = {item.name: item for item in osc.band_steps(osc.TOP)}
    # The top band is crossed first, as every band is, and its carries follow from fine 0 up
    assert [item.fine for item in osc.band_steps(osc.TOP)[:3]] == [osc.FULL, 0, 255]
    for low, high in osc.CARRIES + [osc.LAST]:
        first, second = top[f"band{osc.TOP}_carry_fine{low}"], top[f"band{osc.TOP}_carry_fine{high}"]
        assert (first.hold, second.hold, first.count) == (osc.MOVE_HOLD, osc.STEP_HOLD, osc.TOP_COUNT)
    assert top[f"band{osc.TOP}_fine0"].single and not top[f"band{osc.TOP}_carry_fine255"].single
    bottom = {item.name: item for item in osc.band_steps(0)}
    for low, high in osc.CARRIES:
        first, second = bottom[f"band0_carry_fine{low}"], bottom[f"band0_carry_fine{high}"]
        assert (first.hold, second.hold, first.count) == (osc.EDGE_HOLD, osc.STEP_HOLD, osc.BOTTOM_COUNT)
    middle = [item.fine for item in osc.band_steps(16)]
    assert middle == [0, osc.FULL, osc.MIDDLE, osc.MIDDLE]
    assert [item.name for item in osc.band_steps(15)] == ["band15_fine1023", "band15_fine0"]


def test_gain_steps_follow_fine_512_in_the_carry_bands():
    for band in (0, osc.TOP):
        names = [item.name for item in osc.band_steps(band)]
        assert names.index(f"band{band}_fine{osc.MIDDLE}_vctl_minus10mv") == names.index(f"band{band}_carry_fine{osc.MIDDLE}") + 1


def test_steps_without_a_window_only_settle():
    speed = osc.Speed(100e-12, 500e-12)
    walk = [osc.Step("start", osc.TOP, osc.FULL, settle=4, count=0), osc.Step("top", osc.TOP, osc.FULL, settle=1, count=2)]
    times = osc.schedule(walk, speed, 1e-12)
    assert times[0][1] - times[0][0] == pytest.approx(400e-12)
    assert times[0][2] - times[0][0] == pytest.approx(400e-12, abs=1.3e-12)
    time, value = clock(1 / 100e-12, times[-1][2])
    found = osc.frequencies(time, value, walk, times)
    assert list(found) == ["top"]


def test_edge_window_opens_late_and_holds_one_period():
    speed = osc.Speed(100e-12, 500e-12)
    edge = osc.edge_step(0, 0)
    assert edge.single and edge.count == 1
    start, opens, stop = osc.schedule([edge], speed, 1e-12)[0]
    assert opens - start == pytest.approx((1.5 + osc.EDGE_LEAD) * 500e-12)
    assert stop - opens == pytest.approx(osc.MARGIN * (1 + osc.EDGE_WAIT) * 500e-12, abs=1.3e-12)
    # In a fast band the hold in top-band periods sets the wait
    start, opens, _ = osc.schedule([osc.edge_step(osc.TOP, 0)], speed, 1e-12)[0]
    assert opens - start == pytest.approx(osc.EDGE_HOLD * 100e-12 + osc.EDGE_LEAD * speed.period(osc.TOP, 0))


def test_probe_is_shorter_than_the_carry_bench_speed_run():
    probe = osc.schedule(osc.probe_steps(), osc.PROBE, osc.SPEED_STEP)
    full = osc.schedule(osc.speed_steps(), osc.GUESS, osc.SPEED_STEP)
    assert probe[-1][2] < 0.5 * full[-1][2]
    # The slowest bottom measured, 826 ps, still leaves a whole cycle in the bottom window
    assert probe[1][2] - probe[1][1] > 2 * 826e-12


# Windows of one period and fitted windows

def test_one_period_from_either_direction():
    time, value = clock(4.0e9, 3e-9)
    # The window opens just after a rising crossing, so the falling crossings give the period
    rise = measure.crossings(time, value, 0.3, "rise")
    frequency, cycles = osc.window_period(time, value, rise[2] + 5e-12, rise[2] + 5e-12 + 1.6 / 4.0e9)
    assert (frequency, cycles) == (pytest.approx(4.0e9, rel=1e-6), 1)
    frequency, cycles = osc.window_period(time, value, rise[2] - 5e-12, rise[2] - 5e-12 + 1.1 / 4.0e9)
    assert (frequency, cycles) == (pytest.approx(4.0e9, rel=1e-6), 1)


def test_one_period_picks_the_first_crossing():
    # Periods of 250 ps and then 200 ps: a window that opens on the first period reads 4 GHz, not 5 GHz
    time = np.arange(0, 3e-9, 1e-13)
    edges = np.concatenate((np.arange(0, 1.0e-9, 250e-12), 1.0e-9 + np.arange(0, 2e-9, 200e-12)))
    value = np.zeros(time.size)
    for edge in edges:
        value[(time >= edge) & (time < edge + 100e-12)] = 0.6
    frequency, _ = osc.window_period(time, value, 0.26e-9, 0.8e-9)
    assert frequency == pytest.approx(4.0e9, rel=1e-3)
    frequency, _ = osc.window_period(time, value, 1.01e-9, 1.6e-9)
    assert frequency == pytest.approx(5.0e9, rel=1e-3)


def test_a_window_short_of_one_period_fails():
    time, value = clock(2.0e9, 4e-9)
    assert osc.window_period(time, value, 1.1e-9, 1.45e-9) == (0.0, 0)
    walk = [osc.Step("edge", 0, 0, count=1, single=True)]
    with pytest.raises(osc.BenchError):
        osc.frequencies(time, value, walk, [(1.0e-9, 1.1e-9, 1.45e-9)])
    with pytest.raises(measure.MeasureError):
        osc.window_period(time, np.full(time.size, 0.3), 0, 4e-9)


def test_fitted_window_reads_a_known_clock_and_outlasts_one_late_edge():
    time, value = clock(4.0e9, 4e-9)
    assert osc.window_frequency(time, value, 0.1e-9, 3.9e-9, fit=True)[0] == pytest.approx(4.0e9, rel=1e-6)

    # The last rising edge 2 ps late moves the end-to-end reading by 2 ps over the window, and the fit by
    # 2 ps times 7 / 280 a cycle, its leverage among 15 edges
    edges = np.arange(16) * 250e-12
    edges[-1] += 2e-12
    corners = [(edge + shift, level) for edge in edges for shift, level in ((0, 0), (10e-12, 0.6), (120e-12, 0.6), (130e-12, 0))]
    time = np.arange(0, 4.1e-9, 1e-12)
    value = np.interp(time, *zip(*corners))
    plain, cycles = osc.window_frequency(time, value, 0.1e-9, 4.0e-9)
    fitted, _ = osc.window_frequency(time, value, 0.1e-9, 4.0e-9, fit=True)
    assert cycles == 14
    assert plain == pytest.approx(1 / (250e-12 + 2e-12 / 14), rel=1e-7)
    assert fitted == pytest.approx(1 / (250e-12 + 2e-12 * 7 / 280), rel=1e-7)


# Runs

def test_a_run_without_its_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(tmp_path / "absent.sp"), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "osc:" in done.stderr
    assert "cpu_s" not in done.stdout


def test_cubic_crossings_of_a_coarse_sine():
    # 20 samples a period; at half amplitude the curvature makes a straight line miss by a few tenths of a ps
    period, step = 200e-12, 10e-12
    time = np.arange(0, 2e-9, step) + 3.7e-12
    value = np.sin(2 * math.pi * time / period)
    rise = np.arcsin(0.5) / (2 * math.pi) * period + period * np.arange(10)
    fall = (0.5 - np.arcsin(0.5) / (2 * math.pi)) * period + period * np.arange(10)
    found = osc.cubic_crossings(time, value, 0.5, "rise")
    assert found == pytest.approx(rise[rise > time[1]][:found.size], abs=0.02e-12)
    assert found.size >= 9
    assert np.max(np.abs(measure.crossings(time, value, 0.5, "rise")[:found.size] - found)) > 0.1e-12
    found = osc.cubic_crossings(time, value, 0.5, "fall")
    assert found.size == 10
    assert found == pytest.approx(fall, abs=0.02e-12)


def test_cubic_crossings_reject_a_garbled_wave():
    time = np.arange(0, 1e-9, 1e-12)
    value = np.sin(2 * math.pi * time / 200e-12)
    value[100] = math.nan
    with pytest.raises(measure.MeasureError):
        osc.cubic_crossings(time, value, 0.0)
    with pytest.raises(measure.MeasureError):
        osc.cubic_crossings(time[::-1], value[::-1], 0.0)


def test_power_over_whole_cycles():
    # A pulsed supply current of 1.5 mA mean, 1.05 mW at 0.7 V, wherever the window ends
    time, value = clock(4.0e9, 5e-9, step=0.1e-12)
    current = -1e-3 * (1 - np.cos(2 * math.pi * 4.0e9 * time + 1.0)) ** 2
    for stop in (3.01e-9, 3.1e-9, 3.2e-9):
        assert osc.cycle_power(time, value, current, 0.7, 0.5e-9, stop) == pytest.approx(1.05, rel=1e-4)
    # A window cut mid-cycle reads more or less
    assert measure.power_mw(time, current, 0.7, 0.5e-9, 3.1e-9) != pytest.approx(1.05, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        osc.cycle_power(time, value, current, 0.7, 0.5e-9, 0.7e-9)
