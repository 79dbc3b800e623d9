# Jitter estimate: ISF, device noise, loop shaping and dither

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import isf, noise, phase_noise  # noqa: E402
import model_cases  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PHASES = np.arange(20) / 20


def _noise_at(device_nodes, white, flicker, count=20):
    """Noise of one device per point: [point][output] = {device: (white, flicker)} at (1 MHz, carrier).

    device_nodes: {node: sign}, the device's current into each held node at unit amplitude; white and flicker
    are PSDs per point (arrays)."""
    points = []
    for point in range(count):
        outputs = []
        for node in isf.NODES:
            if node in device_nodes:
                outputs.append({"n.x.dev": (np.array([white[point]] * 2), np.array([flicker[point]] * 2))})
            else:
                outputs.append({})
        total = abs(sum(device_nodes.values()))
        outputs.append({"n.x.dev": (np.array([white[point] * total ** 2] * 2), np.array([flicker[point] * total ** 2] * 2))})
        points.append(outputs)
    return points


def _flat_isf(**shapes):
    return {node: (PHASES, shapes.get(node, np.zeros(20))) for node in isf.NODES}


# ISF against device noise

def test_known_isf_gives_hajimiris_phase_noise():
    # ISF of 1e14 sin + 2e13 rad/C at a, white 1e-23 and flicker 4e-24 A^2/Hz at 1 MHz
    shape = 1e14 * np.sin(2 * np.pi * PHASES) + 2e13
    white, flicker, exponent, _ = phase_noise.combine(_flat_isf(a=shape), _noise_at({"a": 1}, [1e-23] * 20, [4e-24] * 20),
                                                      PHASES, (1e6, 5e9))
    assert white == pytest.approx((1e28 / 2 + 4e26) * 1e-23, rel=1e-9)
    assert flicker == pytest.approx(4e26 * 4e-24, rel=1e-9)

    # L(1 MHz) = Gamma_rms^2 / q_max^2 (i^2 / df) / (2 dw^2) for the white part alone
    hajimiri = (1e28 / 2 + 4e26) * 1e-23 / (2 * (2 * math.pi * 1e6) ** 2)
    assert phase_noise.dbc(phase_noise.phase_psd(1e6, white, 0.0, 1.0)) == pytest.approx(10 * math.log10(hajimiri), abs=1e-9)
    assert phase_noise.phase_psd(1e5, 0.0, flicker, 1.0) == pytest.approx(10 * flicker / (2 * math.pi * 1e5) ** 2)


def test_noise_that_follows_the_cycle_weights_the_isf():
    # Noise only in the first half of the cycle, where the ISF is positive
    shape = np.sin(2 * np.pi * PHASES) * 1e14
    gate = (PHASES < 0.5).astype(float) * 1e-23
    white, flicker, _, _ = phase_noise.combine(_flat_isf(out=shape), _noise_at({"out": 1}, gate, gate), PHASES, (1e6, 5e9))
    assert white == pytest.approx(np.mean(shape ** 2 * gate), rel=1e-9)
    assert flicker == pytest.approx(np.mean(shape * np.sqrt(gate)) ** 2, rel=1e-9)
    assert flicker > 0.3 * white


def test_a_device_between_two_nodes_takes_the_difference_of_their_isfs():
    # Current out of vring and into c: the effective ISF is h_c - h_vring, whichever node comes first
    sensitivity = _flat_isf(c=np.full(20, 3e13), vring=np.full(20, 1e13))
    opposite = _noise_at({"c": 1, "vring": -1}, [1e-23] * 20, [1e-24] * 20)
    white, flicker, _, _ = phase_noise.combine(sensitivity, opposite, PHASES, (1e6, 5e9))
    assert white == pytest.approx((2e13) ** 2 * 1e-23, rel=1e-9)
    assert flicker == pytest.approx((2e13) ** 2 * 1e-24, rel=1e-9)
    together = _noise_at({"c": 1, "vring": 1}, [1e-23] * 20, [1e-24] * 20)
    white, _, _, _ = phase_noise.combine(sensitivity, together, PHASES, (1e6, 5e9))
    assert white == pytest.approx((4e13) ** 2 * 1e-23, rel=1e-9)


def test_signs_pick_the_nearest_sum_in_either_order():
    assert phase_noise.signs({"a": 2.0, "vring": 1.0}, 1.0) == {"a": 1.0, "vring": -1.0}
    assert phase_noise.signs({"vring": 1.0, "a": 2.0}, 1.0) == {"vring": 1.0, "a": -1.0}
    assert phase_noise.signs({"a": 2.0, "vring": 1.0}, 3.0) == {"a": 1.0, "vring": 1.0}


def test_flicker_exponent_from_the_two_frequencies():
    low, high = np.full(20, 1e-23), np.full(20, 1e-23 * (1e6 / 5e9) ** 1.2)
    points = _noise_at({"a": 1}, [1e-23] * 20, low)
    for point, value in zip(points, high):
        for output in point:
            if output:
                white, flicker = output["n.x.dev"]
                output["n.x.dev"] = (white, np.array([flicker[0], flicker[0] * value / 1e-23]))
    _, _, exponent, _ = phase_noise.combine(_flat_isf(a=np.full(20, 1e13)), points, PHASES, (1e6, 5e9))
    assert exponent == pytest.approx(1.2, rel=1e-9)


def test_periodic_interpolation_wraps():
    phases, values = np.array([0.1, 0.6]), np.array([1.0, 3.0])
    assert isf.periodic(phases, values, [0.35, 0.85, 1.1, 0.0]) == pytest.approx([2.0, 2.0, 1.0, 1.4])


# Kick shifts

def _crossings(period, shifts, starts, drift=0.0):
    """Crossings of six types over 60 periods, each kick's shift added from its start."""
    found = {}
    for index, key in enumerate([(node, edge) for node in ("a", "out", "c") for edge in ("rise", "fall")]):
        times = 1e-9 + index * period / 6 + np.arange(60) * period
        times = times + drift * ((times - 1e-9) / (60 * period)) ** 2
        # A kick moves only the crossings that follow it by more than the settling window
        for shift, start in zip(shifts, starts):
            times = times + shift * (times > start + isf.SETTLE * period)
        found[key] = times
    return found


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_shifts_recovered_with_a_drift(sign):
    period = 200e-12
    # Two groups of four kicks a period apart, the second a tenth of a period later in the cycle
    kicks = [("a", 1e-9 + (4 + index + index // 4 / 10) * period) for index in range(8)]
    shifts = sign * np.array([0.3, -0.5, 0.8, 0.1, -0.2, 1.2, -1.0, 0.4]) * 1e-12
    crossings = _crossings(period, shifts, [start for _, start in kicks], drift=3e-12)
    found, phases, fitted, residual = isf.kick_shifts(crossings, kicks, 0.0, period)
    assert found == pytest.approx(shifts, abs=1e-15)
    assert fitted == pytest.approx(period, rel=1e-9)
    # out rises a third of a period after a, whose rising crossings start the grid, and moves with the drift and
    # the earlier kicks
    starts = np.array([start for _, start in kicks])
    edges = 1e-9 + period / 3 + 3e-12 * ((starts - 1e-9) / (60 * period)) ** 2 + np.concatenate([[0], np.cumsum(shifts)[:-1]])
    assert phases == pytest.approx(((starts - edges) / period) % 1, abs=1e-4)
    assert residual < 1e-16


def test_isf_sign_and_scale():
    # A kick of 0.2 fC that makes the edges 1 ps later is a phase delay of 2 pi / 200 rad
    kicks = [("a", 0.0), ("out", 1.0)]
    found = isf.sensitivities(kicks, np.array([1e-12, -1e-12]), np.array([0.2, 0.7]), 200e-12, 0.2e-15)
    assert found["a"][1][0] == pytest.approx(-2 * math.pi / 200 / 0.2e-15)
    assert found["out"][1][0] == pytest.approx(2 * math.pi / 200 / 0.2e-15)


def test_kicks_without_a_settled_crossing_between_them_fail():
    period = 200e-12
    kicks = [("a", 1e-9 + 4 * period), ("out", 1e-9 + 4.3 * period)]
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(_crossings(period, [0.0, 0.0], [start for _, start in kicks]), kicks, 0.0, period)


def test_schedule_kicks_every_node_at_each_phase():
    kicks = isf.schedule(200e-12)
    assert len(kicks) == isf.PHASES * len(isf.NODES)
    phase = {index: ((time - kicks[0][1]) / 200e-12) % 1 for index, (_, time) in enumerate(kicks)}
    for node in isf.NODES:
        phases = sorted(round(phase[index], 6) for index, (name, _) in enumerate(kicks) if name == node)
        assert np.diff(phases) == pytest.approx(np.full(isf.PHASES - 1, 1 / isf.PHASES))
    for group in range(isf.PHASES):
        members = [phase[group * len(isf.NODES) + index] for index in range(len(isf.NODES))]
        assert members == pytest.approx([members[0]] * len(isf.NODES), abs=1e-9)


def test_group_phases_average_on_the_circle():
    assert isf.group_phases([0.30, 0.31, 0.32, 0.33, 0.70, 0.69, 0.71, 0.70]) == pytest.approx([0.315, 0.70])
    # A group across the rising edge of out averages near 0, in either order
    assert isf.group_phases([0.99, 0.01, 0.98, 0.02])[0] % 1 == pytest.approx(0.0, abs=1e-9)
    assert isf.group_phases([0.02, 0.98, 0.01, 0.99])[0] % 1 == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(isf.IsfError):
        isf.group_phases([0.1, 0.2, 0.3])


def test_bias_points_lie_at_the_given_phases():
    period = 200e-12
    time = np.arange(0, 4e-9, 1e-12)
    table = {"time": time}
    for index, node in enumerate(isf.NODES):
        table[f"v({isf.node_path(node)})"] = np.sin(2 * math.pi * (time / period - index / 4))
    rising = np.arange(1, 20) * period
    points = isf.bias_points(table, rising, 2e-9, period, [0.25, 0.5])
    assert [phase for phase, _ in points] == [0.25, 0.5]
    assert points[0][1]["a"] == pytest.approx(1.0, abs=1e-3)
    assert points[1][1]["out"] == pytest.approx(math.sin(2 * math.pi * (0.5 - 0.25)), abs=1e-3)
    with pytest.raises(isf.IsfError):
        isf.bias_points(table, rising, 0.1e-9, period, [0.25])


def test_netlist_reading(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt dco vctl out vdd vss\nNp out a vring vdd pmos_rvt l=40n nfin=17 $ pull-up\n"
                       "Nn out a vss vss nmos_rvt\n+ l=40n nfin=5\nNx d out vss vss nmos_rvt l=40n nfin=3\n.ends dco\n")
    assert isf.fins_on(netlist, "out") == 22
    with pytest.raises(isf.IsfError):
        isf.check_nodes(netlist)
    with pytest.raises(isf.IsfError):
        isf.subckt_lines(netlist, "pump")


# Raw files and pump noise

# One device with known white and flicker parts, as ngspice writes a noise analysis in ASCII
NOISE_VARIABLES = ["frequency", "inoise_spectrum", "onoise_n.xdco.np1", "onoise_n.xdco.np1_1overf",
                   "onoise_n.xdco.np1_id", "onoise_n.xdco.np1_id", "onoise_r.rsrc", "onoise_r.rsrc_thermal",
                   "onoise_spectrum"]
NOISE_POINTS = [[1e6, 1e-9, 3e-12, 2e-12, math.sqrt(5) * 1e-12, 0.0, 1e-12, 1e-12, 4e-12],
                [5e9, 1e-9, math.sqrt(10) * 1e-12, math.sqrt(8) * 1e-14, math.sqrt(1e-23 - 8e-28), 0.0, 1e-12, 1e-12,
                 4e-12]]


def _raw_plot(title, variables, points):
    lines = [f"Title: {title}", "Date: (test case)", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(variables)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def _noise_raw():
    return (_raw_plot("noise test case: one device with known white and flicker parts", NOISE_VARIABLES, NOISE_POINTS)
            + _raw_plot("second plot", ["frequency", "onoise_spectrum"], [[1e6, 1e-12]]))


def _garbled_noise_raw(name, folder):
    """A raw file with a value that is not a number, one cut off before its values, or none at all."""
    path = folder / name
    text = _noise_raw()
    if name == "noise_garbled.raw":
        path.write_text(text.replace(f"\t{2e-12:.15e}\n", "\tnot-a-number\n", 1))
    elif name == "noise_short.raw":
        path.write_text(text[:text.index("Values:")])
    return path


def test_raw_file_read(tmp_path):
    path = tmp_path / "noise_known.raw"
    path.write_text(_noise_raw())
    plots = phase_noise.read_raw(path)
    assert len(plots) == 2
    assert plots[0]["frequency"] == pytest.approx([1e6, 5e9])
    found = phase_noise.device_noise(plots[0], ("xdco.",))
    assert set(found) == {"n.xdco.np1"}
    white, flicker = found["n.xdco.np1"]
    assert flicker == pytest.approx([4e-24, 8e-28])
    assert white == pytest.approx([9e-24 - 4e-24, 1e-23 - 8e-28])


@pytest.mark.parametrize("name", ["noise_garbled.raw", "noise_short.raw", "no_such_noise.raw"])
def test_garbled_raw_files_fail(name, tmp_path):
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.read_raw(_garbled_noise_raw(name, tmp_path))


def _plot(devices):
    plot = {"frequency": np.array([1e6, 1e7, 1e8])}
    for name, (white, flicker) in devices.items():
        slope = np.array([1.0, 0.1, 0.01])
        plot[f"onoise_{name}"] = np.sqrt(white + flicker * slope)
        plot[f"onoise_{name}_1overf"] = np.sqrt(flicker * slope)
    return plot


def test_pump_noise_splits_resistor_bias_and_the_on_time():
    idle = _plot({"r.xcp.rloop": (1.6e-24, 0.0), "n.xbias.nmp_ref": (1e-23, 1e-24), "r.bench": (5e-20, 0.0)})
    on = _plot({"r.xcp.rloop": (1.6e-24, 0.0), "n.xbias.nmp_ref": (1e-23, 1e-24), "n.xcp.nmn_sink": (3e-23, 2e-24)})
    spectra = noise.pump_spectra([idle, on], ["idle", "21"])
    assert spectra["resistor"][0] == pytest.approx(1.6e-24)
    assert spectra["bias"][:2] == pytest.approx((1e-23, 1e-24))
    assert spectra["on"][21][:2] == pytest.approx((3e-23, 2e-24))
    assert spectra["on"][21][2] == pytest.approx(1.0)
    with pytest.raises(noise.NoiseEstimateError):
        noise.pump_spectra([idle, on], ["idle"])
    with pytest.raises(noise.NoiseEstimateError):
        noise.pump_spectra([idle, on], ["idle", "x1"])
    with pytest.raises(noise.NoiseEstimateError):
        noise.pump_spectra([_plot({"n.xbias.nmp_ref": (1e-23, 1e-24)}), on], ["idle", "21"])


# Spectra

def test_white_psd_through_a_first_order_low_pass():
    frequencies = noise.grid()
    corner = 10e6
    psd = 1e-30 / (1 + (frequencies / corner) ** 2)
    expected = 1e-30 * corner * (math.atan(125e6 / corner) - math.atan(1e6 / corner))
    assert noise.integrate(frequencies, psd) == pytest.approx(expected, rel=1e-5)


def test_inverse_square_spectrum_integrates_to_its_closed_form():
    frequencies = noise.grid()
    assert noise.integrate(frequencies, 1e-12 / frequencies ** 2) == pytest.approx(1e-12 * (1 / 1e6 - 1 / 125e6), rel=1e-5)


def test_garbled_psd_fails():
    with pytest.raises(noise.NoiseEstimateError):
        noise.integrate([1e6, 2e6], [1.0, -1.0])
    with pytest.raises(noise.NoiseEstimateError):
        noise.integrate([1e6, 2e6], [1.0, math.nan])
    with pytest.raises(noise.NoiseEstimateError):
        noise.integrate([2e6, 1e6], [1.0, 1.0])
    with pytest.raises(noise.NoiseEstimateError):
        noise.band_rms([0.0] * 10, 250e6)


def test_band_rms_keeps_a_tone_in_the_band_and_drops_one_below():
    samples = np.arange(4096)
    inside = 2e-12 * np.sin(2 * np.pi * 10e6 * samples / 250e6)
    below = 5e-12 * np.sin(2 * np.pi * 0.2e6 * samples / 250e6)
    assert noise.band_rms(inside + below, 250e6) == pytest.approx(2e-12 / math.sqrt(2), rel=0.01)
    assert noise.band_rms(below, 250e6) < 0.02e-12


def test_loop_without_ripple_pole_matches_the_first_order_loop():
    parameters = model_cases.parameters(network__capacitance_f=0.0)
    loop = noise.Loop(parameters, 8)
    for gain in (0.16, 0.27):
        assert loop.bandwidth(gain) == pytest.approx(model_cases.first_order_bandwidth(gain), rel=1e-6)
        assert loop.gain_for(model_cases.first_order_bandwidth(gain)) == pytest.approx(gain, rel=1e-6)
    z = np.exp(2j * np.pi * 20e6 / 250e6)
    assert loop.transfer(0.2, 20e6)[0] == pytest.approx(0.2 / (z - 1 + 0.2))


def test_ring_noise_is_shaped_by_one_minus_t():
    # Far below the bandwidth 1 - T of the first-order loop is (z - 1) / G, so a 1/f^2 ring becomes flat
    parameters = model_cases.parameters(network__capacitance_f=0.0)
    loop = noise.Loop(parameters, 8)
    low = np.array([1e5])
    shaped = phase_noise.phase_psd(low, 1e6, 0.0, 1.0) * np.abs(1 - loop.transfer(0.2, low)) ** 2
    assert shaped[0] == pytest.approx(1e6 * (250e6 ** -1 / 0.2) ** 2, rel=0.01)


def test_edge_bound_follows_kt_over_c():
    assert noise.edge_jitter(25.0, 0.7) == pytest.approx(math.sqrt(12 * 1.380649e-23 * 298.15 / 0.3e-15) * 25e-12 / 0.7)
    assert noise.edge_jitter(125.0, 0.665) > noise.edge_jitter(25.0, 0.7)


# Worst case

def test_worst_case_in_either_order():
    small, large = {"total_s": 2e-12, "ratio": 12}, {"total_s": 3e-12, "ratio": 20}
    assert noise.worst([small, large]) is large
    assert noise.worst([large, small]) is large
    with pytest.raises(noise.NoiseEstimateError):
        noise.worst([])


# Dither and the pump's range

def test_dither_is_the_band_rms_of_the_models_own_run():
    parameters = model_cases.parameters()
    rms, errors = noise.dither(parameters, 20, 0.2, settle=200, cycles=256)
    assert rms == pytest.approx(noise.band_rms(errors, 250e6))
    assert 0 < rms < 5e-12
    assert noise.dither(parameters, 20, 0.2, settle=200, cycles=256)[0] == rms
    with pytest.raises(ValueError):
        noise.dither(parameters, 40, 0.2, settle=200, cycles=256)


def test_bandwidth_and_pump_current_outside_their_range_fail():
    parameters = model_cases.parameters(network__capacitance_f=0.0)
    with pytest.raises(noise.NoiseEstimateError):
        noise.Loop(parameters, 8).gain_for(200e6)
    spectra = {"on": {4: (1e-24, 1e-25, 1.0), 63: (2e-23, 1e-24, 1.0)}}
    assert noise.pump_on(parameters, spectra, 33.5e-6)[0] == pytest.approx(1e-24 + (2e-23 - 1e-24) * (33.5 - 4) / 59)
    with pytest.raises(noise.NoiseEstimateError):
        noise.pump_on(parameters, spectra, 80e-6)


def test_a_ratio_out_of_the_rings_range_is_named():
    assert noise.reachable(model_cases.parameters()) == ([12, 20], [])
    fast = model_cases.parameters(dco__period0_s=300e-12, dco__band_span_s=120e-12)
    found, notes = noise.reachable(fast)
    assert found == [20]
    assert len(notes) == 1 and notes[0].startswith("N = 12 lies outside")


def test_crossings_count_a_glitch_near_mid_swing_once():
    time = np.linspace(0, 1, 11)
    values = np.array([0.0, 0.2, 0.49, 0.51, 0.49, 0.8, 1.0, 0.6, 0.4, 0.0, 0.0])
    # The rise counts at its last crossing of mid-swing, after the glitch
    rising, falling = isf.crossings(time, values, 0.5, 0.2)
    assert rising == pytest.approx([0.4 + 0.1 * 0.01 / 0.31])
    assert falling == pytest.approx([0.75])
    flat = isf.crossings(time, np.full(11, 0.5), 0.5, 0.2)
    assert flat[0].size == 0 and flat[1].size == 0


def test_plot_of_a_garbled_estimate_fails(tmp_path, monkeypatch):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import plot_noise
    data = tmp_path / "jitter.json"
    data.write_text('{"frequencies_hz": [1e6, 2e6]}')
    monkeypatch.setattr(sys, "argv", ["plot_noise.py", str(data), str(tmp_path / "plot.png"), "--run", "test"])
    with pytest.raises(SystemExit):
        plot_noise.main()
    assert not (tmp_path / "plot.png").exists()


def _noise_plots(scales):
    """Spectra of one device of the DCO at each bias point and output, its white noise scaled per point."""
    plots = []
    for scale in scales:
        for _ in phase_noise.OUTPUTS:
            total = np.sqrt(np.array([2e-22, 1e-22]) * scale)
            plots.append({"frequency": np.array([1e6, 5e9]), "onoise_xdco.np1": total,
                          "onoise_xdco.np1_1overf": np.sqrt(np.array([1e-22, 0.0]) * scale)})
    return plots


def test_noise_points_from_a_foreign_operating_point_fail_in_either_order():
    found = phase_noise.gather(_noise_plots([1.0, 2.0, 0.5]), 3)
    assert found[1][0]["xdco.np1"][0] == pytest.approx([2e-22, 2e-22])
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.gather(_noise_plots([1.0, 2.0, 1e11]), 3)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.gather(_noise_plots([1e11, 1.0, 2.0]), 3)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.gather(_noise_plots([1.0, 2.0]), 3)
