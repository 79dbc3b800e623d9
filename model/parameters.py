# Fitted parameters of one corner

import json
import math
from pathlib import Path

import numpy as np

FINE_BITS = 10


class ParameterError(ValueError):
    pass


def _number(table, key, where, low=-math.inf, high=math.inf):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}.{key} is not a finite number")
    if not low <= value <= high:
        raise ParameterError(f"{where}.{key} = {value} lies outside {low} to {high}")
    return float(value)


def _numbers(table, key, where, length=None, low=-math.inf, high=math.inf):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{where}.{key} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ParameterError(f"{where}.{key} holds {len(values)} numbers, not {length}")
    return [_number({"value": value}, "value", f"{where}.{key}", low, high) for value in values]


def _weights(table, key, length):
    weights = _numbers(table, key, "dco", length, -1.0, 1.0)
    if abs(sum(weights) - 1) > 1e-6:
        raise ParameterError(f"dco.{key} must add up to 1")
    return weights


def _knots(table, key):
    knots = table.get(key)
    if not isinstance(knots, list) or len(knots) < 2 or not all(isinstance(knot, list) and len(knot) == 2 for knot in knots):
        raise ParameterError(f"dco.{key} is not a list of [code, correction] pairs")
    for code, correction in knots:
        _number({"value": code}, "value", f"dco.{key}", 0, 1023)
        _number({"value": correction}, "value", f"dco.{key}", -0.5, 0.5)
    if knots[0] != [0, 0.0] or knots[-1] != [1023, 0.0]:
        raise ParameterError(f"dco.{key} must run from [0, 0] to [1023, 0]")
    if any(later[0] <= earlier[0] for earlier, later in zip(knots, knots[1:])):
        raise ParameterError(f"dco.{key} must rise in code")


def _section(parameters, name):
    section = parameters.get(name)
    if not isinstance(section, dict):
        raise ParameterError(f"the parameters have no section {name}")
    return section


def bend(linear, coefficients):
    """Share of the band bank's span switched at a linear code value from 0 to 1. Removing capacitance
    speeds the ring more as less is left, which (q, r) carry: L - q L (1 - L) - r L (1 - L) (1 - 2 L)."""
    square, cube = coefficients
    rest = linear * (1 - linear)
    return linear - square * rest - cube * rest * (1 - 2 * linear)


def fine_share(codes, weights, knots):
    """Share of the fine bank's span that fine codes switch off, 0 at code 0 and 1 at 1023.

    Each bit's weight is its effect beside the others at mid-scale, so the weights give the steps. Bits
    set together drift from the sum of their weights, so the share is corrected by the drift measured at
    a few codes, the knots [[code, correction], ...], interpolated in code between them.
    """
    codes = np.asarray(codes)
    bits = (codes[..., None] >> np.arange(len(weights))) & 1
    places, corrections = zip(*knots)
    return bits @ np.asarray(weights) + np.interp(codes, places, corrections)


def band_values(dco, band):
    """Period at fine code 0 and the fine bank's span in a band: measured where the fit measured the band,
    else from the band bank's weights and the span's quadratic fit in that period."""
    for entry in dco["measured_bands"]:
        if int(entry["band"]) == band:
            return entry["period0_s"], entry["span_s"]
    linear = sum(weight for bit, weight in enumerate(dco["band_weights"]) if band >> bit & 1)
    period = dco["period0_s"] - dco["band_span_s"] * bend(linear, dco["band_bend"])
    s0, s1, s2 = dco["span_fit"]
    return period, s0 + s1 * period + s2 * period ** 2


def check(parameters):
    """Raise ParameterError unless every value that the model reads is present and physical."""
    if not isinstance(parameters, dict):
        raise ParameterError("the parameters are not a table")
    _number(parameters, "reference_hz", "parameters", 1e6, 1e10)

    bias = _section(parameters, "bias")
    _number(bias, "vcm_v", "bias", 0.0, 2.0)
    _number(bias, "settle_s", "bias", 0.0, 1e-6)

    pump = _section(parameters, "pump")
    codes = _numbers(pump, "codes", "pump", None, 1, 63)
    if codes != sorted(set(codes)):
        raise ParameterError("pump.codes must rise")
    _numbers(pump, "up_a", "pump", len(codes), 0.0, 1e-3)
    _numbers(pump, "down_a", "pump", len(codes), 0.0, 1e-3)
    slope_codes = _numbers(pump, "slope_codes", "pump", None, 1, 63)
    _numbers(pump, "up_slope_per_v", "pump", len(slope_codes), -50, 50)
    _numbers(pump, "down_slope_per_v", "pump", len(slope_codes), -50, 50)

    network = _section(parameters, "network")
    _number(network, "resistance_ohm", "network", 1.0, 1e9)
    _number(network, "capacitance_f", "network", 0.0, 1e-6)
    _number(network, "header_tau_s", "network", 0.0, 1e-9)

    dco = _section(parameters, "dco")
    bits = int(_number(dco, "band_bits", "dco", 1, 8))
    _number(dco, "period0_s", "dco", 1e-12, 1e-8)
    _number(dco, "band_span_s", "dco", 0.0, 1e-8)
    _weights(dco, "band_weights", bits)
    _numbers(dco, "band_bend", "dco", 2, -1, 1)
    _number(dco, "shape_period_s", "dco", 1e-12, 1e-8)
    _numbers(dco, "span_fit", "dco", 3)
    measured = dco.get("measured_bands")
    if not isinstance(measured, list):
        raise ParameterError("dco.measured_bands is not a list")
    for entry in measured:
        if not isinstance(entry, dict):
            raise ParameterError("dco.measured_bands holds an entry that is not a table")
        _number(entry, "band", "dco.measured_bands", 0, (1 << bits) - 1)
        _number(entry, "period0_s", "dco.measured_bands", 1e-12, 1e-8)
        _number(entry, "span_s", "dco.measured_bands", 0.0, 1e-8)
    _weights(dco, "fine_weights", FINE_BITS)
    _knots(dco, "fine_knots")
    periods = _numbers(dco, "kvf_periods_s", "dco", None, 1e-12, 1e-8)
    if periods != sorted(periods):
        raise ParameterError("dco.kvf_periods_s must rise")
    _numbers(dco, "kvf_per_v", "dco", len(periods), 0.0, 20.0)
    offsets = _numbers(dco, "vctl_offsets_v", "dco", None, -0.5, 0.5)
    if offsets != sorted(offsets) or 0.0 not in offsets:
        raise ParameterError("dco.vctl_offsets_v must rise through 0")
    _numbers(dco, "vctl_shares", "dco", len(offsets), -1.0, 1.0)
    for band in range(1 << bits):
        period, span = band_values(dco, band)
        if not 0 < span < period:
            raise ParameterError(f"dco: band {band} has no positive period or span")

    sampler = _section(parameters, "sampler")
    _number(sampler, "after_lag_s", "sampler", -50e-12, 50e-12)
    _number(sampler, "after_lead_s", "sampler", -50e-12, 50e-12)
    return parameters


def load(path):
    """The parameters that the fit wrote, checked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"can't read {path}: {error}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return check(parameters)


def save(parameters, path):
    check(parameters)
    Path(path).write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")
