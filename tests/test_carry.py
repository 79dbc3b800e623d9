# Carry glitch bench arithmetic

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import carry  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "carry.py"
STEP = 4e-12


def ring(states, times, frequencies, delay=0.0, kick=0.0, tail=0.0, step=STEP, high=0.7):
    """A smooth ring wave whose frequency changes to frequencies[state] delay after each state starts, with
    kick cycles of phase added at each change. With a tail, the frequency creeps the last step again with that
    time constant."""
    time = np.arange(0.0, times[-1][2], step)
    rate = np.full(time.size, frequencies[states[0].code])
    phase_kick = np.zeros(time.size)
    for previous, state, (start, _, _) in zip(states, states[1:], times[1:]):
        at = start + carry.EDGE / 2 + delay
        rate[time >= at] = frequencies[state.code]
        if tail:
            later = time >= at
            change = frequencies[state.code] - frequencies[previous.code]
            rate[later] -= change * np.exp(-(time[later] - at) / tail)
        phase_kick[time >= at] += kick
    phase = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))]) + phase_kick
    return time, high / 2 * (1 - np.cos(2 * np.pi * phase))


def frequencies(step=2e-4, base=5e9):
    codes = {state.code for state in carry.walk()}
    return {code: base * (1 + step) ** code / (1 + step) ** 500 for code in codes}


# Single steps

@pytest.mark.parametrize("delay", [0.0, 0.25e-9, 0.9e-9])
def test_a_delayed_step_gives_its_share_of_the_cycle(delay):
    states = carry.walk([(500, 501)])
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, {500: 5e9, 501: 5.001e9}, delay=delay)
    found, _ = carry.steps(time, out, states, times)
    for name in ("500_to_501", "501_to_500"):
        assert found[name][0] == pytest.approx(delay / carry.REFERENCE, abs=0.003)


def test_a_change_later_than_the_settle_never_reads_below_the_row():
    states = carry.walk([(500, 501)])
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, {500: 5e9, 501: 5.001e9}, delay=2.2e-9)
    found, _ = carry.steps(time, out, states, times)
    assert found["500_to_501"][0] == pytest.approx(0.55, abs=0.005)
    for delay in (3.0e-9, 4.5e-9):
        time, out = ring(states, times, {500: 5e9, 501: 5.001e9}, delay=delay)
        try:
            found, _ = carry.steps(time, out, states, times)
        except carry.BenchError:
            continue
        assert max(abs(value[0]) for value in found.values()) > 0.5


def test_an_instant_step_gives_nothing():
    states = carry.walk([(500, 501)])
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, {500: 5e9, 501: 5.001e9})
    found, _ = carry.steps(time, out, states, times)
    assert abs(found["500_to_501"][0]) < 0.003
    assert found["500_to_501"][1] == pytest.approx(0.02, rel=1e-3)


def test_a_phase_kick_reads_against_the_step():
    # One LSB here is 1 MHz over 4 ns, 0.004 cycles, so a kick of 0.002 cycles ahead is -0.5 LSB going up
    states = carry.walk([(500, 501)])
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, {500: 5e9, 501: 5.001e9}, kick=0.002)
    found, _ = carry.steps(time, out, states, times)
    assert found["500_to_501"][0] == pytest.approx(-0.5, abs=0.003)
    assert found["501_to_500"][0] == pytest.approx(0.5, abs=0.003)


def test_glitch_of_known_lines():
    before = carry.Line(offset=0.0, frequency=5e9)
    after = carry.Line(offset=-1e6 * 10e-9 - 1e6 * 1e-9, frequency=5.001e9)
    # The change took effect at 11 ns for a step at 10 ns, 1 ns late
    assert carry.glitch(before, after, 10e-9) == pytest.approx(0.25, rel=1e-9)


def test_edges_on_the_cubic():
    time = np.arange(0, 2e-9, 5e-12)
    out = 0.35 * (1 - np.cos(2 * np.pi * 5e9 * time))
    edges = carry.rising_edges(time, out, 0.35)
    assert edges == pytest.approx(0.05e-9 + 0.2e-9 * np.arange(edges.size), abs=2e-15)


# The whole walk

def test_every_carry_is_measured_both_ways():
    states = carry.walk()
    names = {state.name for state in states if state.measured}
    assert {"31_to_32", "32_to_31", "959_to_960", "960_to_959", "63_to_64", "500_to_501"} <= names
    for state, following in zip(states, states[1:]):
        if following.measured:
            assert abs(following.code - state.code) == 1


def test_worst_carry_and_plain_step_of_a_synthetic_run():
    states = carry.walk()
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, frequencies(), delay=0.1e-9)
    found, _ = carry.steps(time, out, states, times)
    result, worst = carry.figures(found)
    assert result["glitch_lsb"] == pytest.approx(0.025, abs=0.003)
    assert result["glitch_plain_lsb"] == pytest.approx(0.025, abs=0.003)
    assert result["fine_step_min_pct"] == pytest.approx(0.02, rel=1e-3)


def test_the_band_that_holds_the_target():
    speed = carry.osc.Speed(133.2e-12, 607.4e-12)
    assert carry.choose_band(speed) == 28
    with pytest.raises(carry.BenchError):
        carry.choose_band(speed, target=20e9)


# Failure paths

def test_a_lost_edge_fails():
    states = carry.walk([(500, 501)])
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, {500: 5e9, 501: 5.001e9})
    out[(time > 8e-9) & (time < 8.35e-9)] = 0.0
    with pytest.raises(carry.BenchError, match="period"):
        carry.steps(time, out, states, times)


def test_a_flat_output_fails():
    states = carry.walk([(500, 501)])
    times = carry.schedule(states, STEP)
    time = np.arange(0.0, times[-1][2], STEP)
    with pytest.raises(carry.BenchError, match="swings"):
        carry.steps(time, np.full(time.size, 0.35), states, times)


def test_a_run_that_stops_early_fails():
    states = carry.walk([(500, 501)])
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, {500: 5e9, 501: 5.001e9})
    keep = time < times[-1][1] + 0.3e-9
    with pytest.raises(carry.BenchError, match="fewer than 4"):
        carry.steps(time[keep], out[keep], states, times)


def test_a_step_without_a_change_fails():
    states = carry.walk([(500, 501)])
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, {500: 5e9, 501: 5e9})
    with pytest.raises(carry.BenchError, match="no LSB"):
        carry.steps(time, out, states, times)


def test_a_ring_that_settles_within_the_windows_passes():
    states = carry.walk()
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, frequencies(), tail=0.2e-9)
    result, _ = carry.figures(carry.steps(time, out, states, times)[0])
    assert result["return_max_pct"] < 5


def test_a_ring_still_settling_after_its_moves_fails():
    # A 1 ns tail leaves the window after each move of 16 to 64 codes still creeping
    states = carry.walk()
    times = carry.schedule(states, STEP)
    time, out = ring(states, times, frequencies(), tail=1e-9)
    found, _ = carry.steps(time, out, states, times)
    with pytest.raises(carry.BenchError, match="not settled"):
        carry.figures(found)


def test_a_step_that_does_not_return_fails():
    found = {"500_to_501": (0.1, 0.02, 0.1), "501_to_500": (0.1, -0.02, 0.1), "31_to_32": (0.3, 0.02, 1.5)}
    with pytest.raises(carry.BenchError, match="not settled"):
        carry.figures(found)


def test_a_run_without_the_plain_step_fails():
    with pytest.raises(carry.BenchError):
        carry.figures({"31_to_32": (0.1, 0.02, 0.0)})


def test_script_without_a_netlist_exits_with_a_message(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": "/nonexistent"}
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "carry:" in done.stderr
    assert "glitch_lsb" not in done.stdout


def test_script_with_a_broken_netlist_exits_with_a_message(tmp_path):
    netlist = tmp_path / "broken.sp"
    netlist.write_text("* nothing here\n")
    done = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "carry:" in done.stderr
    assert "glitch_lsb" not in done.stdout
