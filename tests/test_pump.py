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

def test_currents_from_a_log():
    figures = spice.measures((CASES / "pump_scaling.log").read_text())
    table = pump.currents(figures, codes=range(1, 4))
    assert table["up"] == {1: pytest.approx(1.052), 2: pytest.approx(2.101), 3: pytest.approx(3.149)}
    assert table["down"][3] == pytest.approx(3.150)


def test_a_missing_or_empty_current_raises():
    figures = spice.measures((CASES / "pump_scaling.log").read_text())
    with pytest.raises(pump.ScalingError):
        pump.currents(figures, codes=range(1, 5))
    del figures["idn_c2_ua"]
    with pytest.raises(pump.ScalingError):
        pump.currents(figures, codes=range(1, 4))


def test_a_current_of_the_wrong_sign_raises():
    figures = {f"{prefix}_c{code}_ua": 1.0 * code for prefix in ("iup", "idn") for code in range(1, 4)}
    figures["idn_c2_ua"] = -2.0
    with pytest.raises(pump.ScalingError):
        pump.currents(figures, codes=range(1, 4))


def test_deck_sets_every_code_once():
    text = pump.deck("* header", None, codes=[5, 6, 63])
    assert text.splitlines()[0] == "Pump DAC scaling"
    for code in (5, 6, 63):
        assert text.count(f'"iup_c{code}_ua = ') == 1
        assert text.count(f'"idn_c{code}_ua = ') == 1
    # Code 5 sets bits 0 and 2, code 6 clears bit 0 and sets bit 1
    control = text[text.index(".control"):]
    steps = [line for line in control.splitlines() if line.startswith("alter vicp")]
    assert steps[:4] == ["alter vicp0 dc = $supply", "alter vicp2 dc = $supply", "alter vicp0 dc = 0",
                         "alter vicp1 dc = $supply"]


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
