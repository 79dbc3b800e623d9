# Forced pump point

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import forced_point  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def windows(quiet_vctl, running_vctl, vcm=0.35, rfactor=1.0):
    return {"vctl_quiet_v": quiet_vctl, "vcm_quiet_v": vcm, "vctl_running_v": running_vctl,
            "vcm_running_v": vcm, "vctl_quiet_first_v": quiet_vctl + 0.0001, "vctl_quiet_last_v": quiet_vctl,
            "rfactor_value": rfactor}


def test_known_forced_current_and_change():
    # 6 uA sunk through 10 kOhm holds vctl 60 mV below vcm; 1% more when the clocks run
    figures = forced_point.judge(windows(0.29, 0.2894))
    assert figures["forced_quiet_ua"] == pytest.approx(6.0)
    assert figures["forced_running_ua"] == pytest.approx(6.06)
    assert figures["forced_change_pct"] == pytest.approx(1.0)
    assert figures["vctl_shift_mv"] == pytest.approx(-0.6)
    assert figures["quiet_drift_mv"] == pytest.approx(-0.1)


def test_resistor_follows_the_corner():
    figures = forced_point.judge(windows(0.281, 0.281, rfactor=1.15))
    assert figures["forced_quiet_ua"] == pytest.approx(6.0)


def test_down_is_sourced_above_vcm():
    figures = forced_point.judge(windows(0.41, 0.4094), direction="down")
    assert figures["forced_quiet_ua"] == pytest.approx(6.0)
    assert figures["forced_change_pct"] == pytest.approx(-1.0)


def test_wrong_way_raises():
    with pytest.raises(forced_point.ForcedError):
        forced_point.judge(windows(0.41, 0.41), direction="up")
    with pytest.raises(forced_point.ForcedError):
        forced_point.judge(windows(0.29, 0.29), direction="down")


def test_missing_window_raises():
    found = windows(0.29, 0.29)
    del found["vcm_running_v"]
    with pytest.raises(forced_point.ForcedError):
        forced_point.judge(found)


def test_failed_measure_in_a_log_raises():
    with pytest.raises(spice.SimulationError):
        spice.measures((CASES / "forced_point_failed.log").read_text())


def test_deck_holds_the_pfd_off_and_forces_one_way():
    text = forced_point.deck("* header", None, code=6, direction="down")
    assert text.splitlines()[0] == "Forced pump point with the PFD disabled"
    assert "Rpfd_en low pfd_en 1k" in text
    assert "Rforce_dn high force_dn 1k" in text and "Rforce_up low force_up 1k" in text
    assert "Ricp1 high icp1 1k" in text and "Ricp2 high icp2 1k" in text and "Ricp0 low icp0 1k" in text
    with pytest.raises(forced_point.ForcedError):
        forced_point.deck("* header", None, direction="both")
