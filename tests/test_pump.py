# Pump scaling bench

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pump  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def linear(unit=1.05, codes=pump.CODES):
    return {code: unit * code for code in codes}


# Scaling error

def test_linear_dac_has_no_error():
    error, _ = pump.scaling_error(linear())
    assert error == pytest.approx(0, abs=1e-9)


def test_known_error_at_one_code():
    table = linear()
    table[40] *= 1.03
    error, code = pump.scaling_error(table)
    assert error == pytest.approx(3.0, rel=1e-6)
    assert code == 40


def test_error_is_taken_against_the_calibration_code():
    # A calibration code 2% high makes every other code read 2% low against it
    table = linear()
    table[pump.CALIBRATION_CODE] *= 1.02
    error, _ = pump.scaling_error(table)
    assert error == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-6)


def test_worst_is_found_in_either_order():
    low, high = linear(), linear()
    low[13], low[60] = low[13] * 0.98, low[60] * 1.01
    high[13], high[60] = high[13] * 0.99, high[60] * 1.02
    assert pump.scaling_error(low) == (pytest.approx(2.0), 13)
    assert pump.scaling_error(high) == (pytest.approx(2.0), 60)


def test_worse_direction_is_the_figure_in_either_order():
    worse_up = {"up": linear(), "down": linear()}
    worse_up["up"][50] *= 1.02
    worse_up["down"][30] *= 1.01
    figures = pump.judge(worse_up)
    assert figures["scaling_pct"] == pytest.approx(2.0)
    assert (figures["scaling_up_code"], figures["scaling_down_code"]) == (50, 30)
    worse_down = {"up": worse_up["down"], "down": worse_up["up"]}
    assert pump.judge(worse_down)["scaling_pct"] == pytest.approx(2.0)


def test_codes_below_the_trim_range_are_not_judged():
    table = linear()
    table[3] *= 1.5
    error, _ = pump.scaling_error(table)
    assert error == pytest.approx(0, abs=1e-9)


def test_missing_codes_raise():
    table = linear()
    del table[37]
    with pytest.raises(pump.ScalingError):
        pump.scaling_error(table)
    table = linear()
    del table[pump.CALIBRATION_CODE]
    with pytest.raises(pump.ScalingError):
        pump.scaling_error(table)


# Reading the run

def settling(rows, finals, tail=None, ringing=2e-4, tau=3e-9):
    """A current on a 0.2 ns grid that steps to each final value at its code's edge and settles with tau,
    with trap's step-to-step ringing of the given share on top. tail gives one code a slow term that remains."""
    # A time point at every code edge, as the PWL breakpoints give
    time = np.union1d(np.arange(0, rows[-1][2], pump.STEP), [end for _, _, end in rows])
    current = np.zeros_like(time)
    previous = finals[rows[0][0]] * 0.5
    for code, start, end in rows:
        inside = (time > start) & (time <= end)
        since = time[inside] - start
        level = finals[code] + (previous - finals[code]) * np.exp(-since / tau)
        if tail and code == tail[0]:
            level += tail[1] * finals[code] * np.exp(-since / 40e-9)
        current[inside] = level
        previous = finals[code]
    current *= 1 + ringing * np.where(np.arange(time.size) % 2, 1, -1)
    return time, current


def test_schedule_holds_the_first_code_longest_and_keeps_edges_off_the_grid():
    rows = pump.schedule([6, 12, 13])
    assert [code for code, _, _ in rows] == [6, 12, 13]
    assert rows[0][2] == pytest.approx(pump.FIRST_SETTLE + pump.OFFSET)
    assert [end - start for _, start, end in rows[1:]] == [pytest.approx(pump.SETTLE)] * 2
    assert rows[1][1] == rows[0][2] and rows[2][1] == rows[1][2]
    for _, start, _ in rows[1:]:
        assert abs(start / pump.STEP - round(start / pump.STEP)) > 0.3


def test_inputs_follow_the_code_and_the_direction():
    rows = pump.schedule([5, 6, 63])
    edge, last = rows[1][1], rows[2][1]
    # Code 5 to 6 clears bit 0 and 6 to 63 sets it again
    assert pump.pwl("icp0", rows, "up") == (f"[ 0 $supply {edge:.6e} $supply {edge + pump.EDGE:.6e} 0 "
                                            f"{last:.6e} 0 {last + pump.EDGE:.6e} $supply {rows[2][2]:.6e} $supply ]")
    assert pump.pwl("icp5", rows, "up") == f"[ 0 0 {last:.6e} 0 {last + pump.EDGE:.6e} $supply {rows[2][2]:.6e} $supply ]"
    assert pump.pwl("force_up", rows, "up") == f"[ 0 $supply {rows[2][2]:.6e} $supply ]"
    assert pump.pwl("force_up", rows, "down") == f"[ 0 0 {rows[2][2]:.6e} 0 ]"
    assert pump.pwl("force_dn", rows, "down") == f"[ 0 $supply {rows[2][2]:.6e} $supply ]"


def test_deck_runs_each_direction_once():
    text = pump.deck("* header", None, codes=[5, 6, 63])
    assert text.splitlines()[0] == "Pump DAC scaling"
    control = text[text.index(".control"):]
    assert control.count("\ntran ") == 2
    assert control.index("wrdata up.txt") < control.index("wrdata down.txt")
    for name in pump.INPUTS:
        assert control.count(f"alter @v{name}[pwl]") == 2
    # Every input idles at zero for the operating points that set the held vctl
    assert text.count("pwl(0 0 1 0)") == len(pump.INPUTS)


def test_readings_recover_known_currents_through_ringing():
    rows = pump.schedule([6, 12, 13])
    finals = {6: 7.5, 12: 15.0, 13: 16.25}
    time, current = settling(rows, finals)
    found = pump.readings(time, current, rows)
    for code, value in finals.items():
        assert found[code] == pytest.approx(value, rel=1e-4)


def test_a_code_that_has_not_settled_raises():
    rows = pump.schedule([6, 12, 13])
    finals = {6: 7.5, 12: 15.0, 13: 16.25}
    time, current = settling(rows, finals, tail=(12, 0.01))
    with pytest.raises(pump.ScalingError, match="code 12"):
        pump.readings(time, current, rows)


def test_a_short_run_or_a_reversed_current_raises():
    rows = pump.schedule([6, 12, 13])
    finals = {6: 7.5, 12: 15.0, 13: 16.25}
    time, current = settling(rows, finals)
    cut = time < rows[2][1] + 10e-9
    with pytest.raises(pump.ScalingError, match="code 13"):
        pump.readings(time[cut], current[cut], rows)
    with pytest.raises(pump.ScalingError, match="forced direction"):
        pump.readings(time, -current, rows)
    current[40] = np.nan
    with pytest.raises(pump.ScalingError):
        pump.readings(time, current, rows)


def test_currents_read_both_runs_and_refuse_a_missing_or_garbled_one(tmp_path):
    codes = [6, 12, 13]
    rows = pump.schedule(codes)
    for direction, scale in (("up", 1.0), ("down", 1.01)):
        time, current = settling(rows, {6: 7.5 * scale, 12: 15.0 * scale, 13: 16.25 * scale})
        lines = ["time current", *(f"{a:.10e} {b:.10e}" for a, b in zip(time, current))]
        (tmp_path / f"{direction}.txt").write_text("\n".join(lines) + "\n")
    table = pump.currents(tmp_path, codes)
    assert table["up"][12] == pytest.approx(15.0, rel=1e-4)
    assert table["down"][12] == pytest.approx(15.15, rel=1e-4)
    garbled = (tmp_path / "down.txt").read_text().replace("1.", "x.", 1)
    (tmp_path / "down.txt").write_text(garbled)
    with pytest.raises(pump.ScalingError):
        pump.currents(tmp_path, codes)
    (tmp_path / "down.txt").unlink()
    with pytest.raises(pump.ScalingError):
        pump.currents(tmp_path, codes)


def test_knee_fit_recovers_a_known_balance():
    x = np.arange(-200.0, 151.0, 5.0)
    y = 0.1 + 0.002 * x + 0.8 * np.exp((-200 - x) / 20.0) - 1.5 * np.exp((x - 150) / 30.0)
    fit = pump.knee_fit(x, y, -200.0, 150.0)
    assert fit["w_low_mv"] == 20.0 and fit["w_high_mv"] == 30.0
    assert abs(fit["b0_pct"] - 0.1) < 1e-6 and abs(fit["a_high_pct"] + 1.5) < 1e-6
    assert fit["rms_pct"] < 1e-9


def test_balance_points_refuses_a_log_without_them():
    with pytest.raises(pump.ScalingError):
        pump.balance_points("range_low_c21_mv = -200\nbalance_point 21 garbled\n")
