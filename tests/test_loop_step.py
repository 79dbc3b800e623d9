# Time step of the loop deck

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loop  # noqa: E402

CORNERS = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
CODES = {"band": 20, "fine": 541, "icp": 25, "n": 20, "ki_start": 5}


def corner_step(process):
    return loop.CORNER_STEP.get(process, loop.STEP)


def deck_text(process, stop=20e-9):
    corner = {"name": process, "process": process, "vdd": CORNERS[process]}
    deck = loop.Deck(corner, "* header", "cells.spice", "unused", step=corner_step(process))
    edges = 6.4864343008e-9 + loop.PERIOD * np.arange(3)
    return deck.text(CODES, stop, edges)


def grid_distance(interval, step):
    """Distance of an interval from the nearest whole multiple of the step, in s."""
    remainder = interval % step
    return min(remainder, step - remainder)


def spacings(text):
    """Intervals between the reference source's corners and the logic's delay sums, in s."""
    found = re.search(r"(?m)^vref ref_source 0 pwl\(([^)]*)\)", text)
    times = np.array([float(value) for value in found[1].split()[0::2]])
    intervals = list(np.diff(times[1:]))
    delays = {name: float(value) * 1e-12 for name, value in re.findall(r"(rise_delay|delay|t_rise)=([\d.]+)p", text)}
    path = delays["rise_delay"] + delays["delay"]
    intervals += [path, path + 1.1713e-12, path + 1.1713e-12 + delays["t_rise"]]
    return intervals


def test_each_corner_takes_its_step():
    assert corner_step("tt") == corner_step("ss") == corner_step("ff") == 4e-12
    for process in CORNERS:
        step = corner_step(process)
        assert re.search(rf"(?m)^\.tran {step:.4e} \S+ 0 {step:.4e}$", deck_text(process))


# 2 and 3 ps are the steps of the earlier ff runs (loop bench note, the ff stop)
@pytest.mark.parametrize("process, step", [("tt", None), ("ss", None), ("ff", None), ("ff", 3e-12), ("ff", 2e-12)])
def test_breakpoints_stay_off_the_step_grid(process, step):
    step = step or corner_step(process)
    intervals = spacings(deck_text(process))
    assert len(intervals) > 8
    for interval in intervals:
        assert grid_distance(interval, step) > 0.05e-12, f"{interval * 1e12:.4f} ps at a {step * 1e12:g} ps step"


def test_grid_check_finds_a_multiple():
    assert grid_distance(5 * 3e-12, 3e-12) == pytest.approx(0, abs=1e-18)
    assert grid_distance(15.01e-12, 3e-12) == pytest.approx(0.01e-12, abs=1e-18)
    assert grid_distance(14.99e-12, 3e-12) == pytest.approx(0.01e-12, abs=1e-18)
    assert grid_distance(16.5e-12, 3e-12) == pytest.approx(1.5e-12, abs=1e-18)


def test_a_step_that_divides_the_reference_edge_fails():
    intervals = spacings(deck_text("ff"))
    step = 20.3173e-12 / 5
    assert min(grid_distance(interval, step) for interval in intervals) < 0.05e-12


def test_a_deck_without_reference_corners_fails():
    text = re.sub(r"(?m)^vref .*$", "vref ref_source 0 0", deck_text("ff"))
    with pytest.raises(TypeError):
        spacings(text)


# Fine step of the probe correction

def test_probe_step_is_the_mean_over_the_codes_around_the_target(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import blocks, parameters as parameter_file

    parameters = parameter_file.load(Path(__file__).resolve().parent.parent / "tb" / "cocotb" / "model_fit_tt.json")
    codes, found = loop.Bench(None, tmp_path).choose(parameters, 5, 0.26)
    fine = codes["fine"]
    steps = [blocks.fine_step_share(parameters, codes["band"], code)
             for code in range(fine - loop.STEP_SPAN, fine + loop.STEP_SPAN)]
    mean = np.prod(1 + np.array(steps)) ** (1 / len(steps)) - 1
    assert found["fine_lsb_pct"] == pytest.approx(mean * 100, rel=1e-9)
    assert min(steps) * 100 <= found["fine_lsb_pct"] <= max(steps) * 100
    assert 0.005 < found["fine_lsb_pct"] < 0.05


def test_held_reference_never_falls():
    corner = {"name": "ff", "process": "ff", "vdd": CORNERS["ff"]}
    deck = loop.Deck(corner, "* header", "cells.spice", "unused")
    for held, falls in ((True, 0), (False, 1)):
        text = deck.text(CODES, 10e-9, [3e-9], logic=False, pfd=False, held=held)
        found = re.search(r"(?m)^vref ref_source 0 pwl\(([^)]*)\)", text)
        levels = [float(value) for value in found[1].split()[1::2]]
        assert sum(1 for before, after in zip(levels, levels[1:]) if after < before) == falls
        assert levels[-1] == (CORNERS["ff"] if held else 0.0)
