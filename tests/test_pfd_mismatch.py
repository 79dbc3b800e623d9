# PFD and sampler mismatch bench

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pfd_mismatch as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
WINDOW = bench.WINDOW_PS
STEPS = bench.STEPS
RESOLUTION = 2 * WINDOW / 2 ** STEPS


def run_search(decide, window=WINDOW, steps=STEPS):
    """Modes, decisions and skews of a search against a model sampler; decide(skew, previous) -> lead."""
    modes, leads, skews = [], [], []
    while True:
        plan = bench.expected_search(leads, window, steps)
        if len(plan) == len(leads):
            return modes, leads, skews
        mode, skew = plan[-1]
        if mode == bench.TEST:
            assert leads[-1] == 0, "a test must follow a decision that read div-lags"
        modes.append(mode)
        skews.append(skew)
        leads.append(int(decide(skew, leads[-1] if leads else None)))


# Mismatch

NETLIST = """* cells
.subckt pfd ref div up vdd vss
Nmp_a up ref vdd vdd pmos_rvt l=20n nfin=3 $ comment
Nmn_a up ref vss vss nmos_rvt l=20n nfin=3
.ends pfd
.subckt other a b
Nother a b b b nmos_rvt l=20n nfin=1
.ends other
.subckt bbpd ref div early vdd vss
Nmn_b early div vss vss nmos_slvt l=20n nfin=3
Cw early vss 0.15f
.ends bbpd
Ntop x y 0 0 nmos_rvt l=20n nfin=1
"""


def test_mismatch_reaches_only_the_named_cells():
    text, drawn = bench.mismatch_netlist(NETLIST, np.random.default_rng(1))
    assert [device for _, device, _ in drawn] == ["Nmp_a", "Nmn_a", "Nmn_b"]
    lines = text.splitlines()
    assert all("delvtrand=" in line for line in lines if line.startswith(("Nmp_a", "Nmn_a", "Nmn_b")))
    assert not any("delvtrand" in line for line in lines if line.startswith(("Nother", "Ntop", "Cw")))
    assert "$ comment" not in text


def test_mismatch_is_fixed_by_the_seed():
    _, first = bench.mismatch_netlist(NETLIST, np.random.default_rng(7))
    _, again = bench.mismatch_netlist(NETLIST, np.random.default_rng(7))
    _, other = bench.mismatch_netlist(NETLIST, np.random.default_rng(8))
    assert first == again
    assert first != other


def test_mismatch_has_the_stated_sigma():
    devices = "\n".join(f"Nm{index} a b c c nmos_rvt l=20n nfin=1" for index in range(4000))
    text = f".subckt pfd a b c\n{devices}\n.ends pfd\n.subckt bbpd a\nNx a a a a nmos_rvt\n.ends bbpd\n"
    _, drawn = bench.mismatch_netlist(text, np.random.default_rng(3))
    volts = np.array([value for _, _, value in drawn])
    assert np.std(volts) == pytest.approx(0.020, rel=0.05)
    assert abs(np.mean(volts)) < 0.002


@pytest.mark.parametrize("text", [
    NETLIST.replace(".subckt bbpd", ".subckt other2"),
    NETLIST.replace("Nmn_b early div vss vss nmos_slvt l=20n nfin=3", "Nmn_b early div vss vss nmos_slvt\n+ l=20n nfin=3"),
    NETLIST.replace("nfin=3 $ comment", "nfin=3 delvtrand=0.01"),
    NETLIST.replace("Nmn_b early div vss vss nmos_slvt l=20n nfin=3\n", ""),
])
def test_garbled_netlists_fail(text):
    with pytest.raises(bench.BenchError):
        bench.mismatch_netlist(text, np.random.default_rng(1))


# Search

@pytest.mark.parametrize("flip", [1.3, -2.71, 0.05, 7.9, -9.0])
def test_search_finds_the_first_skew_that_reads_lead(flip):
    modes, leads, skews = run_search(lambda skew, previous: skew < flip)
    figure, at_end = bench.seed_figure(modes, leads, skews)
    assert not at_end
    assert flip - RESOLUTION <= figure < flip
    assert modes[0] == bench.LAG_END
    assert modes.count(bench.TEST) == STEPS
    assert len(modes) <= 1 + 2 * STEPS


def test_search_reads_after_lag_where_the_sampler_has_hysteresis():
    # After a lead decision this model flips 3 ps later; every test must see the after-lag point
    modes, leads, skews = run_search(lambda skew, previous: skew < (4.0 if previous else 1.0))
    figure, _ = bench.seed_figure(modes, leads, skews)
    assert 1.0 - RESOLUTION <= figure < 1.0


def test_an_inverted_sampler_takes_the_lag_end():
    modes, leads, skews = run_search(lambda skew, previous: skew > 0.5)
    assert bench.seed_figure(modes, leads, skews) == (WINDOW, True)
    assert modes == [bench.LAG_END, bench.LAG_END]


def test_a_lead_after_power_up_is_read_again():
    modes, leads, skews = run_search(lambda skew, previous: skew < 2.0 or previous is None)
    assert modes[:3] == [bench.LAG_END, bench.LAG_END, bench.TEST]
    figure, at_end = bench.seed_figure(modes, leads, skews)
    assert 2.0 - RESOLUTION <= figure < 2.0 and not at_end


@pytest.mark.parametrize("decide, expected", [
    (lambda skew, previous: True, WINDOW),
    (lambda skew, previous: False, -WINDOW),
    (lambda skew, previous: skew < 11.0, WINDOW),
    (lambda skew, previous: skew < -10.5, -WINDOW),
])
def test_stuck_or_distant_samplers_take_a_window_end(decide, expected):
    modes, leads, skews = run_search(decide)
    assert bench.seed_figure(modes, leads, skews) == (expected, True)


def test_a_reset_that_reads_lead_ends_at_the_lag_end():
    # Flips at 2 ps after lag but reads lead at the lag end after a lead decision
    modes, leads, skews = run_search(lambda skew, previous: skew < 2.0 or previous == 1 and skew > 8)
    assert modes[-1] == bench.RESET
    assert bench.seed_figure(modes, leads, skews) == (WINDOW, True)


def test_a_search_that_skips_the_lag_end_fails():
    with pytest.raises(bench.BenchError):
        bench.seed_figure([bench.TEST, bench.TEST], [0, 1], [0.0, -5.0])
    with pytest.raises(bench.BenchError):
        bench.seed_figure([bench.LAG_END], [0], [10.0])


# Deck

def test_ramp_is_linear_with_a_corner_every_segment():
    words = bench.ramp(VDD).split()
    times, levels = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    assert times[0] == 0 and levels[0] == 0
    assert times[-1] == pytest.approx(bench.RAMP) and levels[-1] == pytest.approx(VDD)
    assert np.allclose(np.diff(times), bench.RAMP_SEGMENT)
    assert np.allclose(levels, VDD * times / bench.RAMP, atol=1e-6)


def test_deck_sets_the_step_and_its_charge_tolerance():
    lines = bench.deck("* header", "cells.sp", VDD, max_step=18.0).splitlines()
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[4] == "18.0p" and tran[0].endswith(" uic")
    options = [line for line in lines if line.startswith(".options")]
    assert options == [f".options method=trap chgtol={bench.CHARGE_TOLERANCE:g}"]
    assert sum(line.startswith(("vdd vdd 0 pwl(0 0 ", "ven en 0 pwl(0 0 ")) for line in lines) == 2


# Reading a run

def test_decisions_are_read():
    text = (CASES / "pfd_search.log").read_text()
    rows = bench.read_decisions(text)
    assert rows[0] == (0, bench.LAG_END, 10.0, 0)
    assert rows[1] == (1, bench.TEST, 0.0, 1)
    assert rows[5] == (5, bench.TEST, 1.25, 1)
    assert len(rows) == 8


@pytest.mark.parametrize("change", [
    lambda text: text.replace("decision 3 2 5 0", "decision 3 2 five 0"),
    lambda text: text.replace("decision 3 2 5 0", "decision 3 7 5 0"),
    lambda text: text.replace("decision 3 2 5 0", "decision 3 2 5 0.5"),
    lambda text: text.replace("decision 3 2 5 0 1.57011E-05\n", ""),
    lambda text: text.replace("decision 3 2 5 0 1.57011E-05", "decision 3 2 5 0"),
    lambda text: text.replace("search done", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("decision")),
])
def test_garbled_logs_fail(change):
    text = change((CASES / "pfd_search.log").read_text())
    with pytest.raises(bench.BenchError):
        bench.read_decisions(text)


def pulse(time, start, stop, rise=5e-12):
    """A pulse of height VDD with straight edges, crossing VDD/2 at start and stop."""
    up = np.clip((time - start) / rise + 0.5, 0, 1)
    down = np.clip((stop - time) / rise + 0.5, 0, 1)
    return VDD * np.minimum(up, down)


def waveforms(skews, balance, leads, step=1e-12):
    """A run with known skews at the pins, a PFD balanced at balance ps and the given decisions."""
    count = len(skews)
    time = np.arange(0, bench.START + (count + 0.5) * bench.PERIOD, step)
    ref, div, up, down, early = (np.zeros_like(time) for _ in range(5))
    reset = 30e-12
    for cycle, (skew, lead) in enumerate(zip(skews, leads)):
        edge = bench.START + cycle * bench.PERIOD + 25e-12
        ref += pulse(time, edge, edge + bench.HIGH)
        div += pulse(time, edge + skew * 1e-12, edge + skew * 1e-12 + bench.HIGH)
        # up - dn = skew - balance, with a reset pulse on the later side
        difference = (skew - balance) * 1e-12
        start = edge + min(0, skew * 1e-12)
        up += pulse(time, start, start + reset + max(difference, 0))
        down += pulse(time, start, start + reset + max(-difference, 0))
        if lead:
            early += pulse(time, edge + 30e-12, edge + bench.PERIOD + 30e-12)
    return dict(zip(["time", "v(ref)", "v(div)", "v(up)", "v(dn)", "v(early)"], [time, ref, div, up, down, early]))


def decisions_of(modes, leads, skews):
    return [(cycle, mode, skew, lead) for cycle, (mode, lead, skew) in enumerate(zip(modes, leads, skews))]


def test_a_run_gives_its_known_figures():
    flip, balance = 1.7, -0.45
    modes, leads, skews = run_search(lambda skew, previous: skew < flip)
    pins = [skew + 0.15 for skew in skews]
    table = waveforms(pins, balance, leads)
    figure, pfd, at_end = bench.seed_result(decisions_of(modes, leads, skews), table, VDD)
    expected = max(pin for mode, lead, pin in zip(modes, leads, pins) if mode == bench.TEST and lead)
    assert figure == pytest.approx(expected, abs=0.02)
    assert pfd == pytest.approx(balance, abs=0.05)
    assert not at_end


def test_swapped_pfd_outputs_move_the_balance():
    modes, leads, skews = run_search(lambda skew, previous: skew < 1.0)
    table = waveforms(skews, 2.0, leads)
    table["v(up)"], table["v(dn)"] = table["v(dn)"], table["v(up)"]
    _, pfd, _ = bench.seed_result(decisions_of(modes, leads, skews), table, VDD)
    assert abs(pfd - 2.0) > 1.0


def test_a_decision_that_the_waveform_contradicts_fails():
    modes, leads, skews = run_search(lambda skew, previous: skew < 1.0)
    table = waveforms(skews, 0.0, leads)
    wrong = list(leads)
    wrong[3] = 1 - wrong[3]
    with pytest.raises(bench.BenchError):
        bench.check_readings(decisions_of(modes, wrong, skews), table, VDD)


def test_an_unresolved_decision_fails():
    modes, leads, skews = run_search(lambda skew, previous: skew < 1.0)
    table = waveforms(skews, 0.0, leads)
    table["v(early)"] = np.where(table["v(early)"] > VDD / 2, 0.6 * VDD, table["v(early)"])
    with pytest.raises(bench.BenchError):
        bench.check_readings(decisions_of(modes, leads, skews), table, VDD)


def test_a_missing_pulse_fails():
    modes, leads, skews = run_search(lambda skew, previous: skew < 1.0)
    table = waveforms(skews, 0.0, leads)
    edge = bench.START + 4 * bench.PERIOD
    table["v(up)"][(table["time"] > edge - 0.2e-9) & (table["time"] < edge + 0.2e-9)] = 0
    with pytest.raises(bench.BenchError):
        bench.seed_result(decisions_of(modes, leads, skews), table, VDD)


def test_a_search_off_its_plan_fails():
    modes, leads, skews = run_search(lambda skew, previous: skew < 1.0)
    table = waveforms(skews, 0.0, leads)
    skews[3] += 1.0
    with pytest.raises(bench.BenchError):
        bench.seed_result(decisions_of(modes, leads, skews), table, VDD)


# Figures over the seeds

def test_spread_of_known_values():
    values = [1.0, 2.0, 3.0, 4.0]
    figure, mean, sigma = bench.spread(values)
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.sqrt(5 / 3))
    assert figure == pytest.approx(2.5 + 3 * np.sqrt(5 / 3))
    assert bench.spread(values[::-1]) == pytest.approx((figure, mean, sigma))
    assert bench.spread([-value for value in values])[0] == pytest.approx(figure)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_spread_of_too_few_or_garbled_values_fails(values):
    with pytest.raises(bench.BenchError):
        bench.spread(values)
