# Loop model: network, analyses, plant and integral path

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import analysis, blocks, compare, parameters, run  # noqa: E402
from model.integral import IntegralPath  # noqa: E402
from model.network import Network, bilinear_pole  # noqa: E402
from model.plant import Plant  # noqa: E402
import model_cases  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Network

def test_bilinear_transform_of_a_known_rc():
    # 1.5 ns against a 50 ps step: (1 - 1/60) / (1 + 1/60)
    assert bilinear_pole(1.5e-9, 50e-12) == pytest.approx(59 / 61, rel=1e-12)
    assert bilinear_pole(0.0, 50e-12) == 0.0


def test_rc_step_settles_at_i_r_with_its_time_constant():
    network = Network(10e3, 150e-15, 0.0, step=1e-12)
    for _ in range(1500):
        network.advance(20e-6)
    assert network.v == pytest.approx(0.2 * (1 - math.exp(-1)), rel=1e-3)


def test_charge_reaches_the_ring_as_q_times_r():
    network = Network(10e3, 150e-15, 20e-12, step=50e-12)
    area = network.advance(1e-15 / 50e-12) * 50e-12
    for _ in range(2000):
        area += network.advance(0.0) * 50e-12
    assert area == pytest.approx(1e-15 * 10e3, rel=1e-6)


# Bandwidth and peaking

def test_loop_without_ripple_pole_has_the_first_order_bandwidth():
    parameters = model_cases.parameters(network__capacitance_f=0.0)
    assert blocks.loop_gain(parameters, 20, 0) == pytest.approx(0.2)
    assert analysis.bandwidth(parameters, 20, 0) == pytest.approx(model_cases.first_order_bandwidth(0.2), rel=1e-4)
    assert analysis.peaking(parameters, 20, 0) == pytest.approx(0.0, abs=1e-6)


def test_ripple_pole_matches_the_sampled_rc_loop():
    # Charge at the edge, RC decay sampled each cycle: T = G (1 - p) z / ((z - 1)(z - p) + G (1 - p) z)
    parameters = model_cases.parameters()
    pole = math.exp(-4e-9 / 1.5e-9)
    grid = np.linspace(1e6, 60e6, 5000)
    z = np.exp(2j * np.pi * grid * 4e-9)
    exact = np.abs(0.2 * (1 - pole) * z / ((z - 1) * (z - pole) + 0.2 * (1 - pole) * z))
    expected = grid[np.argmax(exact < 1 / math.sqrt(2))]
    assert analysis.bandwidth(parameters, 20, 0) == pytest.approx(expected, rel=3e-3)


def test_bandwidth_follows_the_pump_code_and_a_large_c2_collapses_it():
    parameters = model_cases.parameters()
    low, high = analysis.bandwidth(parameters, 10, 0), analysis.bandwidth(parameters, 30, 0)
    assert 1.8 < high / low < 3.5
    picofarad = model_cases.parameters(network__capacitance_f=150e-12)
    assert analysis.bandwidth(picofarad, 20, 0) < 0.5 * analysis.bandwidth(parameters, 20, 0)


# Ring and pump

def test_fine_code_step_of_known_size():
    # Binary bank over 20% of 420 ps: one LSB is 84 ps / 1023 off the period
    parameters = model_cases.parameters()
    step = blocks.fine_step_share(parameters, 0, 100)
    before = 420e-12 - 84e-12 * 100 / 1023
    assert step == pytest.approx(before / (before - 84e-12 / 1023) - 1, rel=1e-9)


def test_short_carry_gives_a_short_step():
    # Take 0.5 LSB off bit 9: the 511 to 512 step falls to half an LSB
    weights = [2 ** bit for bit in range(10)]
    weights[9] -= 0.5
    parameters = model_cases.parameters(dco__fine_weights=[weight / sum(weights) for weight in weights])
    lsb = blocks.fine_step_share(parameters, 3, 510)
    assert blocks.fine_step_share(parameters, 3, 511) == pytest.approx(0.5 * lsb, rel=0.02)


def test_band_period_from_the_switched_capacitance():
    parameters = model_cases.parameters()
    assert blocks.band_period(parameters, 0) == pytest.approx(420e-12)
    assert blocks.band_period(parameters, 5) == pytest.approx(340e-12)
    assert blocks.band_period(parameters, 15) == pytest.approx(180e-12)
    with pytest.raises(ValueError):
        blocks.band_period(parameters, 16)


def test_target_code_hits_the_frequency():
    parameters = model_cases.parameters()
    band, fine = blocks.target_codes(parameters, 12)
    assert blocks.frequency(parameters, band, int(fine)) <= 3e9 <= blocks.frequency(parameters, band, int(fine) + 1)


def test_divider_high_time_at_each_m():
    assert [blocks.high_cycles(ratio >> 2, ratio & 3) for ratio in (12, 13, 16, 17, 18, 19, 20)] == [4, 5, 8, 9, 10, 10, 12]


# Plant

BAND, FINE = (int(value) for value in blocks.target_codes(model_cases.parameters(), 16))
CONTROLS = {"bias_en": 1, "osc_en": 1, "pfd_en": 1, "cp_en": 1, "force_up": 0, "force_dn": 0,
            "band": BAND, "fine": FINE, "icp": 20, "m": 4, "a": 0}
REST = blocks.frequency(model_cases.parameters(), BAND, FINE)


def _preset(error, **changes):
    plant = Plant(model_cases.parameters(**changes), 16)
    plant.preset(None, error, BAND, FINE)
    return plant


def test_lagging_div_lowers_vctl_and_speeds_the_ring_and_leading_div_does_the_opposite():
    lag = _preset(50e-12).cycle(CONTROLS)
    lead = _preset(-50e-12).cycle(CONTROLS)
    assert lag["vctl"] < 0.35 < lead["vctl"]
    assert lag["frequency_hz"] > REST > lead["frequency_hz"]
    assert lag["early"] == 0 and lead["early"] == 1
    # The up pulse speeds the ring while it lasts, so a lagging edge comes a little early
    assert 49e-12 < lag["phase_error_s"] < 50e-12
    assert lead["phase_error_s"] == pytest.approx(-50e-12, abs=0.1e-12)


def test_one_cycle_takes_g_off_the_error():
    # 20 uA, 10 kOhm and 1 per volt: G = 0.2, of which 1 - exp(-T/RC) falls in the first cycle
    plant = _preset(50e-12)
    share = 1 - math.exp(-4e-9 / 1.5e-9)
    first = plant.cycle(CONTROLS)
    second = plant.cycle(CONTROLS)
    drift = 16 / REST - 4e-9
    change = second["phase_error_s"] - first["phase_error_s"]
    assert change == pytest.approx(drift - 0.2 * share * first["phase_error_s"], abs=0.2e-12)


def test_sampler_reads_a_lead_longer_than_the_high_time_as_a_lag():
    high = 8 / REST
    assert _preset(-(high - 100e-12)).cycle(dict(CONTROLS, pfd_en=0))["early"] == 1
    assert _preset(-(high + 100e-12)).cycle(dict(CONTROLS, pfd_en=0))["early"] == 0


def test_sampler_offset_moves_the_decision():
    shifted = _preset(1e-12, sampler__after_lag_s=2e-12, sampler__after_lead_s=2e-12)
    assert shifted.cycle(dict(CONTROLS, pfd_en=0))["early"] == 1
    assert _preset(1e-12).cycle(dict(CONTROLS, pfd_en=0))["early"] == 0


def test_div_period_is_n_ring_cycles_and_a_new_ratio_waits_for_the_terminal_count():
    plant = _preset(1e-9)
    idle = dict(CONTROLS, pfd_en=0, cp_en=0)
    rises = []
    for cycle in range(6):
        settings = idle if cycle < 2 else dict(idle, m=3, a=0)
        result = plant.cycle(settings)
        rises += [cycle * 4e-9 + when for when, level in result["div_edges"] if level]
    ring = 1 / REST
    # The change to N = 12 comes mid-cycle, so the cycle in progress still counts 16
    assert np.diff(rises)[0] == pytest.approx(16 * ring, rel=1e-9)
    assert np.diff(rises)[1] == pytest.approx(16 * ring, rel=1e-9)
    assert np.diff(rises)[-1] == pytest.approx(12 * ring, rel=1e-9)


def test_forced_pump_moves_vctl_by_icp_r():
    plant = _preset(1e-9)
    settings = dict(CONTROLS, pfd_en=0, force_up=1)
    for _ in range(10):
        result = plant.cycle(settings)
    assert result["vctl"] == pytest.approx(0.35 - 20e-6 * 10e3, abs=1e-4)


def test_ring_waits_for_the_bias():
    plant = Plant(model_cases.parameters(), 16)
    result = plant.cycle(dict(CONTROLS, bias_en=0))
    assert result["frequency_hz"] == 0 and result["div_edges"] == []
    for _ in range(3):
        result = plant.cycle(CONTROLS)
    assert result["frequency_hz"] > 0


def test_missing_or_out_of_range_control_fails():
    with pytest.raises(KeyError):
        Plant(model_cases.parameters(), 16).cycle({"band": 1})
    with pytest.raises(ValueError):
        Plant(model_cases.parameters(), 16).cycle(dict(CONTROLS, band=16))


# Integral path

def test_held_decision_steps_eight_lsb_a_cycle():
    path = IntegralPath(600, 0, latency=1)
    codes = [path.step(1) for _ in range(8)]
    assert codes[-1] == 536 and path.integer == 536


def test_gain_halves_at_each_sign_change_down_to_a_sixteenth():
    path = IntegralPath(500, 0, latency=1)
    steps = []
    for index in range(10):
        before = path.accumulator
        path.step(index % 2)
        steps.append(path.accumulator - before)
    assert steps == [512, -256, 128, -64, 32, -16, 8, -4, 4, -4]


def test_decision_reaches_the_code_two_cycles_later():
    path = IntegralPath(500, 0, latency=2)
    codes = [path.step(1)] + [path.step(0) for _ in range(3)]
    assert codes[0] == 500 and codes[1] == 492 and codes[2] > codes[1]


def test_modulator_dithers_the_fraction_and_holds_the_top_code():
    path = IntegralPath(100, 7, latency=1)
    codes = [path.step(index % 2) for index in range(128)]
    assert np.mean(codes) == pytest.approx(path.accumulator / 64, abs=0.1)
    top = IntegralPath(1023, 7, latency=1)
    assert max(top.step(0) for _ in range(70)) == 1023


# Runs and the comparison

def test_model_run_settles_from_the_loop_bench_start():
    outcome = run.simulate(model_cases.parameters(), dict(run.LOOP_START, gain=0.2), 75)
    locked, settle = run.settling(outcome)
    assert locked and settle < 200e-9
    assert outcome["phase_error_s"][0] == pytest.approx(100e-12, abs=0.01e-12)


def test_agreement_is_zero_against_itself_and_catches_a_doubled_gain():
    parameters = model_cases.parameters()
    start = dict(run.LOOP_START, icp=20)
    reference = run.simulate(parameters, start, 75)["phase_error_s"]
    assert compare.agreement_pct(parameters, start, reference) == pytest.approx(0.0, abs=1e-9)
    doubled = run.simulate(parameters, dict(start, icp=40), 75)["phase_error_s"]
    assert compare.agreement_pct(parameters, start, doubled) > 20


def test_agreement_of_a_known_offset():
    # A model run against itself shifted by 1 ps: 1 ps over the RMS of the response about its final value
    parameters = model_cases.parameters()
    start = dict(run.LOOP_START, icp=20)
    errors = run.simulate(parameters, start, 75)["phase_error_s"]
    shifted = errors + 1e-12
    spread = np.sqrt(np.mean((shifted[:15] - np.mean(shifted[-10:])) ** 2))
    value = compare.agreement_pct(parameters, dict(start, phase_error_s=errors[0]), shifted)
    assert value == pytest.approx(100 * 1e-12 / spread, rel=1e-3)


def test_comparison_refuses_short_or_broken_runs():
    parameters = model_cases.parameters()
    with pytest.raises(compare.CompareError):
        compare.agreement_pct(parameters, run.LOOP_START, [100e-12] * 20)
    with pytest.raises(compare.CompareError):
        compare.agreement_pct(parameters, run.LOOP_START, [100e-12] * 20 + [math.nan] * 10)


def test_garbled_cycles_file_fails():
    with pytest.raises(compare.CompareError):
        compare.read_cycles(CASES / "cycles_garbled.csv")
    with pytest.raises(compare.CompareError):
        compare.read_cycles(CASES / "no_such_cycles.csv")


def test_tt_fit_follows_the_transistor_loop_read_off_its_plot():
    # The loop bench's first tt run: band 12, pump code 25, fine code 12 LSB low, 0.5 LSB a cycle
    fitted = parameters.load(CASES / "model_parameters_tt.json")
    errors = np.loadtxt(CASES / "lock_transient_tt.csv", delimiter=",")[:, 1] * 1e-12
    start = {"ratio": 20, "band": 12, "icp": 25, "fine_offset": -12, "ki_start": 4}
    agreement = compare.agreement_pct(fitted, start, errors)
    print(f"agreement with the tt transistor run: {agreement:.1f}%")
    assert agreement < 20
    assert compare.agreement_pct(fitted, dict(start, icp=50), errors) > 20
    assert compare.agreement_pct(fitted, dict(start, icp=13), errors) > 20


def test_start_with_an_absolute_fine_code_needs_no_target():
    codes = run.resolve(model_cases.parameters(), {"ratio": 16, "band": 0, "fine": 500, "icp": 20})
    assert codes["fine"] == 500 and codes["target"] is None
    with pytest.raises(ValueError):
        run.resolve(model_cases.parameters(), {"ratio": 16, "band": 0, "fine_offset": -12, "icp": 20})


def _released(error):
    """The preset start with the PFD off before it, released at the falling edge of this cycle."""
    plant = Plant(model_cases.parameters(), 16, pfd_falling=True)
    plant.preset(None, error, BAND, FINE)
    plant.pfd_before = False
    return plant


def test_pfd_released_at_the_falling_edge_takes_the_nearer_edge():
    # A div edge 1 ns after the reference edge comes before the release and is missed, so no pulse flows
    early = _released(1e-9).cycle(CONTROLS)
    assert early["vctl"] == pytest.approx(0.35, abs=1e-9)

    # One 3 ns after it comes after the release and reads as a lead: dn until the next reference edge
    # raises vctl, where a rising-edge release would have taken it for a 3 ns lag and lowered it
    late = _released(3e-9).cycle(CONTROLS)
    rising = Plant(model_cases.parameters(), 16)
    rising.preset(None, 3e-9, BAND, FINE)
    assert late["vctl"] > 0.35 > rising.cycle(CONTROLS)["vctl"]


def test_pfd_disabled_at_the_falling_edge_clears_there():
    plant = Plant(model_cases.parameters(), 16, pfd_falling=True)
    plant.preset(None, 3e-9, BAND, FINE)
    held = dict(CONTROLS, pfd_en=0)
    # Enabled for the first half, the reference edge's up pulse flows for 2 ns and then clears
    first = plant.cycle(held)
    assert first["vctl"] < 0.35
    assert not plant.up and not plant.down
