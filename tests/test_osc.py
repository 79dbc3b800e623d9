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
    names = [item.name for item in osc.walk_steps()]
    assert len(names) == len(set(names))
    for band in range(osc.BANDS):
        assert f"band{band}_fine0" in names and f"band{band}_fine{osc.FULL}" in names
    for band in (0, osc.TOP):
        for low, high in osc.CARRIES:
            assert names.index(f"band{band}_carry_fine{high}") == names.index(f"band{band}_carry_fine{low}") + 1


# Runs

def test_a_run_without_its_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(tmp_path / "absent.sp"), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "osc:" in done.stderr
    assert "cpu_s" not in done.stdout
