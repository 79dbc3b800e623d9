# Block fits of the loop model

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, fit, parameters  # noqa: E402
import model_cases  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Parameter files

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(model_cases.parameters(), path)
    assert parameters.load(path)["network"]["capacitance_f"] == pytest.approx(150e-15)


@pytest.mark.parametrize("name", ["model_parameters_truncated.json", "model_parameters_nan.json",
                                  "model_parameters_no_sampler.json", "no_such_parameters.json"])
def test_garbled_parameter_files_fail(name):
    with pytest.raises(parameters.ParameterError):
        parameters.load(CASES / name)


def test_unphysical_values_fail():
    with pytest.raises(parameters.ParameterError):
        parameters.check(model_cases.parameters(network__resistance_ohm=-10e3))
    with pytest.raises(parameters.ParameterError):
        parameters.check(model_cases.parameters(dco__fine_weights=[0.1] * 9 + [0.2]))
    with pytest.raises(parameters.ParameterError):
        parameters.check(model_cases.parameters(dco__kvf_periods_s=[500e-12, 100e-12]))


# Netlist ports

def test_band_bits_from_the_port_list(tmp_path):
    fine = " ".join(fit.spice.FINE_PORTS)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt dco vctl band4 band3 band2\n+ band1 band0 {fine} en out vdd vss\n.ends dco\n")
    assert fit.band_bits(fit.ports(netlist, "dco")) == 5
    assert fit.band_bits(["vctl", "band3", "band2", "band1", "band0", *fine.split(), "en", "out", "vdd", "vss"]) == 4
    with pytest.raises(fit.FitError):
        fit.band_bits(["vctl", "band3", "band1", "band0", *fine.split(), "en", "out", "vdd", "vss"])
    with pytest.raises(fit.FitError):
        fit.ports(netlist, "pump")


# Pump, loop filter and sampler logs

def _pump_log(up_share=1.0, codes=(1, 8, 21, 63), slope_codes=(8, 63), per_code=1e-6):
    """A pump_dc log of a DAC of per_code a code whose current falls by half per volt above vcm, through 10 kOhm."""
    lines = [f"pump_idle {offset} {-offset * 1e-3 / 10e3:.6e}" for offset in (-80, 0, 80)] + ["pump_sweep 3"]
    for code in codes:
        for offset in ((-80, 0, 80) if code in slope_codes else (0,)):
            resistor = -offset * 1e-3 / 10e3
            current = code * per_code * (1 - 0.5 * offset * 1e-3)
            lines += [f"pump {code} {offset} up {resistor - up_share * current:.6e}", f"pump {code} {offset} dn {resistor + current:.6e}"]
        if code in slope_codes:
            lines += ["pump_sweep 3", "pump_sweep 3"]
    return "\n".join(lines)


def test_pump_currents_and_their_slope_against_vctl():
    found = fit.fit_pump(_pump_log())
    assert found["codes"] == [1, 8, 21, 63]
    assert found["up_a"][2] == pytest.approx(21e-6) and found["down_a"][2] == pytest.approx(21e-6)
    assert found["up_a"][1] == pytest.approx(8e-6) and found["down_a"][3] == pytest.approx(63e-6)
    assert found["slope_codes"] == [8, 63]
    assert found["up_slope_per_v"] == pytest.approx([-0.5, -0.5])
    assert found["down_slope_per_v"] == pytest.approx([-0.5, -0.5])


def test_pump_of_the_wrong_sign_or_garbled_fails():
    with pytest.raises(fit.FitError):
        fit.fit_pump(_pump_log(up_share=-1.0))
    with pytest.raises(fit.FitError):
        fit.fit_pump(_pump_log() + "\npump 21 0 up")
    with pytest.raises(fit.FitError):
        fit.fit_pump("no pump lines here")


def test_pump_sweep_short_of_its_points_or_without_idle_fails():
    with pytest.raises(fit.FitError):
        fit.fit_pump(_pump_log() + "\npump_sweep 2")
    with pytest.raises(fit.FitError):
        fit.fit_pump("\n".join(line for line in _pump_log().splitlines() if not line.startswith("pump_idle 80")))


def test_pump_deck_sets_each_code_once_and_sweeps_the_slope_codes():
    deck = fit.pump_deck((1, 21, 8), (8,))
    control = deck[deck.index(".control"):]
    assert control.count("dc vhold") == 3
    assert control.count("\nop\n") == 1 + 2 * 2
    for code in (1, 21):
        assert f'echo "pump {code} 0 up $&value"' in control and f'echo "pump {code} 0 dn $&value"' in control
    assert 'echo "pump 8 80 dn $&value"' in control and "pump_idle -80" in control
    assert deck.rstrip().endswith(".end") and deck.count(".end\n") == 1
    assert "pump_idle" not in fit.pump_deck((21,), (), idle=False)


class _PumpRunner:
    """Stands in for ngspice: answers each pump_dc deck with the log of a DAC of 1.07 uA a code."""

    def __init__(self):
        self.decks = []

    def deck(self, name, text):
        control = text[text.index(".control"):]
        codes = sorted({int(line.split()[2]) for line in control.splitlines() if line.startswith('echo "pump ')})
        slope = [code for code in codes if f'echo "pump {code} 80 up' in control]
        self.decks.append(codes)
        log = _pump_log(codes=codes, slope_codes=slope, per_code=1.07e-6)
        return log if "pump_idle" in control else "\n".join(line for line in log.splitlines() if "pump_idle" not in line)


def test_operating_pump_measures_the_codes_around_the_chosen_one():
    runner = _PumpRunner()
    partial = model_cases.parameters()
    partial.pop("pump")
    # G = 0.26 in a band of Kv/f 1 per volt through 10 kOhm needs 26 uA, code 24 of a 1.07 uA DAC
    pump = fit.operating_pump(runner, partial, 20 * 250e6, 0.26)
    assert runner.decks[0] == [8, 32, 63]
    assert blocks.pump_code_for(dict(partial, pump=pump), blocks.target_codes(dict(partial, pump=pump), 20)[0], 0.26) == 24
    assert {21, 25, 29} <= set(pump["codes"]) and len(pump["codes"]) <= 8
    assert pump["slope_codes"] == [8, 32, 63]


def _impedance_log(resistance, capacitance):
    lines = []
    for frequency in (1e6, 1e7, 1e8, 1e9):
        impedance = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
        lines.append(f"impedance {frequency:.0e} {impedance.real:.9e} {impedance.imag:.9e}")
    return "\n".join(lines)


def test_loop_filter_reads_r_and_c2_and_a_picofarad_c2():
    found = fit.fit_network(_impedance_log(10e3, 150e-15))
    assert found["resistance_ohm"] == pytest.approx(10e3, rel=1e-6)
    assert found["capacitance_f"] == pytest.approx(150e-15, rel=1e-6)
    assert fit.fit_network(_impedance_log(10e3, 150e-12))["capacitance_f"] == pytest.approx(150e-12, rel=1e-6)


def test_loop_filter_without_the_fitting_frequency_fails():
    log = "\n".join(line for line in _impedance_log(10e3, 150e-15).splitlines() if not line.startswith("impedance 1e+08"))
    with pytest.raises(fit.FitError):
        fit.fit_network(log)


def test_sampler_switching_points_and_a_sampler_that_never_switches():
    log = "sampler_switch 100e-12 0.2e-12 0.8e-12 0.3e-12\nsampler_switch -100e-12 1.0e-12 1.6e-12 0.3e-12"
    found = fit.fit_sampler(log)
    assert found["after_lag_s"] == pytest.approx(0.8e-12) and found["after_lead_s"] == pytest.approx(1.6e-12)
    with pytest.raises(fit.FitError):
        fit.fit_sampler("sampler_switch 100e-12 0.2e-12 10.3e-12 0.3e-12\nsampler_switch -100e-12 1.0e-12 1.6e-12 0.3e-12")
    with pytest.raises(fit.FitError):
        fit.fit_sampler("sampler_switch 100e-12 0.2e-12 0.8e-12 0.3e-12")


# DCO

def _fine_periods(share):
    return {code: 400e-12 - 60e-12 * share(code / 1023) for code in fit.fine_codes()}


def test_fine_bank_of_a_linear_ring_gives_binary_weights_and_no_drift():
    span, knots, weights = fit.fit_fine_bank(_fine_periods(lambda value: value))
    assert span == pytest.approx(60e-12)
    assert weights == pytest.approx([2 ** bit / 1023 for bit in range(10)], rel=1e-9)
    assert [correction for _, correction in knots] == pytest.approx([0.0] * len(knots), abs=1e-12)


def test_fine_bank_knots_carry_the_drift_of_bits_set_together():
    # Bits together act up to 8% harder: the measured codes come out exactly, and 300 within 0.3% of the span
    def share(value):
        return value * (1.08 - 0.08 * value)
    span, knots, weights = fit.fit_fine_bank(_fine_periods(share))
    for code in (255, 511, 512, 767):
        assert float(parameters.fine_share(code, weights, knots)) == pytest.approx(share(code / 1023), abs=1e-9)
    assert float(parameters.fine_share(300, weights, knots)) == pytest.approx(share(300 / 1023), abs=3e-3)


def test_fine_bank_with_steps_that_grow_along_the_code_holds_every_code_within_one_lsb():
    # Steps 36% larger at the top than at the bottom, as the unit bank measured in band 31
    def share(value):
        return (value + 0.18 * value ** 2) / 1.18
    span, knots, weights = fit.fit_fine_bank(_fine_periods(share))
    codes = np.arange(1024)
    fitted = parameters.fine_share(codes, weights, knots)
    assert np.max(np.abs(fitted - share(codes / 1023))) * 1023 < 1.0
    assert np.all(np.diff(fitted) > 0)


def test_fine_bank_that_slows_the_ring_or_runs_out_of_order_fails():
    with pytest.raises(fit.FitError):
        fit.fit_fine_bank(_fine_periods(lambda value: -value))
    periods = _fine_periods(lambda value: value)
    periods[512] = periods[0] - 1e-12
    with pytest.raises(fit.FitError):
        fit.fit_fine_bank(periods)


def test_worst_check_miss_in_either_order():
    small, large = {"frequency_miss_pct": 0.2}, {"frequency_miss_pct": -0.9}
    assert fit.worst_miss([small, large]) == pytest.approx(0.9)
    assert fit.worst_miss([large, small]) == pytest.approx(0.9)
    with pytest.raises(fit.FitError):
        fit.worst_miss([])


def test_header_delay_from_edges_with_a_known_lag():
    # The ring's period moves 2% for 20 mV, 5 ps after each step's source edge
    offsets = (0.0, -0.02, 0.0, 0.02, 0.0)
    length = 4e-9
    switches = [number * length + fit.VCTL_EDGE / 2 + 5e-12 for number in range(1, len(offsets))]
    periods = [200e-12 * (1 + offset) for offset in offsets]

    # Place each edge where the ring's phase reaches a whole cycle
    edges, phase, moment = [], 0.0, 0.0
    for number, period in enumerate(periods):
        stop = switches[number] if number < len(switches) else len(offsets) * length
        cycles = (stop - moment) / period
        whole = np.arange(math.floor(phase) + 1, phase + cycles)
        edges += list(moment + (whole - phase) * period)
        phase += cycles
        moment = stop
    edges = np.array(edges)
    steps = [(3, 512, offset, number * length, (number + 1) * length, 0.2e-9) for number, offset in enumerate(offsets)]
    delay, delays = fit.header_delay(steps, fit.edge_lines(steps, edges), 3)
    assert delay == pytest.approx(5e-12, abs=0.05e-12)
    assert len(delays) == 4


def test_fine_bits_are_measured_beside_the_others():
    assert fit.fine_context(16) == (495, 511)
    assert fit.fine_context(15) == (496, 511)
    assert fit.fine_context(512) == (511, 1023)
    assert not set(fit.SHAPE_CHECKS) & set(fit.fine_codes())


def test_schedule_waits_longer_after_a_band_change():
    steps = fit.schedule([(0, 0, 0.0, 2, 8), (0, 15, 0.0, 2, 8), (1, 15, 0.0, 2, 8)], lambda band, fine: 100e-12)
    assert steps[1][5] == pytest.approx(200e-12)
    assert steps[2][5] == pytest.approx(1.5e-9)
    assert steps[1][3] == pytest.approx(steps[0][4])


def test_band_bank_fit_recovers_weights_and_bend():
    # A 4-bit bank with weights 1.1, 1.9, 4 and 8 of 15 and a bend of (0.1, 0.05)
    weights = np.array([1.1, 1.9, 4.0, 8.0]) / 15
    empty, span, coefficients = 400e-12, 60e-12, (0.1, 0.05)

    def period(code):
        linear = sum(weights[bit] for bit in range(4) if code >> bit & 1)
        return empty - span * parameters.bend(linear, coefficients)
    singles = {1 << bit: period(1 << bit) for bit in range(4)}
    found_span, found_bend, found = fit.fit_band_bank(empty, period(15), singles, (7, period(7)))
    assert found_span == pytest.approx(span)
    assert found_bend == pytest.approx(coefficients, abs=1e-6)
    assert [found[1 << bit] for bit in range(4)] == pytest.approx(list(weights), rel=1e-5)


def test_band_bank_that_no_bend_fits_fails():
    singles = {1: 399e-12, 2: 398e-12, 4: 396e-12, 8: 392e-12}
    with pytest.raises(fit.FitError):
        fit.fit_band_bank(400e-12, 300e-12, singles, (7, 399.9e-12))


def test_a_failed_measure_fails_the_deck(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    runner = fit.Runner(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")
    deck = ("Failed measure\n.include header.spice\n.include cells.spice\nV1 a 0 1\nR1 a 0 1k\n"
            ".tran 1n 10n\n.meas tran crossing when v(a)=2 rise=1\n.end\n")
    with pytest.raises(fit.FitError):
        runner.deck("failed", deck)


@pytest.mark.parametrize("bits", [4, 5])
def test_dco_fit_recovers_a_known_ring_of_16_or_32_bands(bits):
    # A ring whose band bank bends by (0.12, -0.04), whose fine bits act 8% harder together and whose
    # Kv/f is 0.9 per volt, measured at the points that the two DCO runs take
    top = (1 << bits) - 1
    band_weights = np.array([2.0 ** bit for bit in range(bits)]) / top
    fine_weights = np.array([2.0 ** bit for bit in range(10)]) / 1023

    def period(band, fine, offset=0.0):
        linear = sum(band_weights[bit] for bit in range(bits) if band >> bit & 1)
        anchor = 450e-12 - 290e-12 * parameters.bend(linear, (0.12, -0.04))
        span = 0.16 * anchor + 1e-12
        share = sum(fine_weights[bit] for bit in range(10) if fine >> bit & 1)
        share = share * (1.08 - 0.08 * share)
        return (anchor - span * share) / (1 - 0.9 * offset)

    points, spare = fit.band_plan(bits)
    shape_band = 3 * top // 4
    points += fit.operating_plan(shape_band)
    table = [{"band": band, "fine": fine, "vctl_offset_v": offset, "period_s": period(band, fine, offset)}
             for band, fine, offset, *_ in points]
    dco = fit.fit_dco(bits, shape_band, *fit.sort_points(table, bits, shape_band, spare))
    found = {"reference_hz": 250e6, "dco": dco}
    assert dco["band_bend"] == pytest.approx([0.12, -0.04], abs=1e-4)
    assert dco["kvf_per_v"] == pytest.approx([0.9] * 3, rel=1e-3)
    for band, fine in ((shape_band, 300), (shape_band, 700), (1, 512), (top - 2, 100)):
        assert 1 / blocks.period(found, band, fine) == pytest.approx(1 / period(band, fine), rel=3e-3)
    assert 1 / blocks.period(found, shape_band, 400) == pytest.approx(1 / period(shape_band, 400), rel=5e-4)


def test_operating_codes_take_the_knots_around_the_estimate():
    codes, knots, window = fit.operating_codes(583.6)
    assert window == [511, 512, 575, 576, 639, 640, 703, 704, 767, 768]
    assert set(window) <= set(knots) <= set(codes)
    assert {0, 255, 383, 447, 479, 495, 496, 511, 1023} <= set(codes)
    assert fit.operating_codes(10)[2] == [63, 64, 127, 128, 191, 192]
    assert fit.operating_codes(1000)[2] == [895, 896, 959, 960]


def test_operating_fit_follows_the_whole_fit_inside_its_window_and_fails_outside():
    # The ring of the test above, measured with the operating fit's points: inside the window it gives the
    # whole fit's periods, and a target outside the window fails
    bits, top = 5, 31
    band_weights = np.array([2.0 ** bit for bit in range(bits)]) / top

    def period(band, fine, offset=0.0):
        linear = sum(band_weights[bit] for bit in range(bits) if band >> bit & 1)
        anchor = 450e-12 - 290e-12 * parameters.bend(linear, (0.12, -0.04))
        share = (fine / 1023 + 0.18 * (fine / 1023) ** 2) / 1.18
        return (anchor - (0.16 * anchor + 1e-12) * share) / (1 - 0.9 * offset)

    def dco(points, spare, shape_band, knots, checks):
        table = [{"band": band, "fine": fine, "vctl_offset_v": offset, "period_s": period(band, fine, offset)}
                 for band, fine, offset, *_ in points]
        values, held, kv, curve = fit.sort_points(table, bits, shape_band, spare)
        return fit.fit_dco(bits, shape_band, values, held if checks else None, kv, curve, knots)

    shape_band = 24
    points, spare = fit.band_plan(bits)
    whole = dco(points + fit.operating_plan(shape_band), spare, shape_band, fit.FINE_KNOTS, True)
    codes, knots, window = fit.operating_codes(600)
    points, spare = fit.band_plan(bits, whole=False)
    assert not spare and all(fine != 512 for _, fine, *_ in points)
    part = dco(points + fit.operating_plan(shape_band, codes), spare, shape_band, knots, False)
    assert "check" not in part and part["kvf_per_v"] == pytest.approx([0.9], rel=1e-3)
    inside = np.arange(window[0], window[-1] + 1)
    wanted, found = ({"reference_hz": 250e6, "dco": entry} for entry in (whole, part))
    assert [blocks.period(found, shape_band, code) for code in inside] == pytest.approx(
        [blocks.period(wanted, shape_band, code) for code in inside], rel=1e-12)
    hertz = 1 / blocks.period(found, shape_band, 650)
    fit.check_window(part, shape_band, hertz, window)
    with pytest.raises(fit.FitError):
        fit.check_window(part, shape_band, 1 / blocks.period(found, shape_band, 300), window)
    with pytest.raises(fit.FitError):
        fit.check_window(part, shape_band, 1 / blocks.period(found, shape_band, 760), window)
