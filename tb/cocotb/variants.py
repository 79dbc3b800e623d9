# Rings moved for the edge cases

import copy

from model import blocks


def scaled_ring(parameters, factor):
    """The fit with every ring period multiplied by factor (above 1 runs slower), shape and gain kept."""
    scaled = copy.deepcopy(parameters)
    dco = scaled["dco"]
    for key in ("period0_s", "band_span_s", "shape_period_s"):
        dco[key] *= factor
    dco["kvf_periods_s"] = [period * factor for period in dco["kvf_periods_s"]]
    for entry in dco["measured_bands"]:
        entry["period0_s"] *= factor
        entry["span_s"] *= factor

    # The span is quadratic in the period, so its coefficients scale by factor, 1 and 1 / factor
    s0, s1, s2 = dco["span_fit"]
    dco["span_fit"] = [s0 * factor, s1, s2 / factor]
    return scaled


def above_mid_scale(parameters, ratio, margin):
    """The fit moved so that N f_ref lies margin (0.005 for 0.5%) above the mid-scale of a band, and that band."""
    hertz = ratio * parameters["reference_hz"]
    band, _ = blocks.target_codes(parameters, ratio)
    factor = blocks.frequency(parameters, band, 512) * (1 + margin) / hertz
    return scaled_ring(parameters, factor), band


def beyond_range(parameters, ratio, share):
    """The fit moved so that N f_ref lies share beyond the ring's range: above its top for share > 0,
    below its bottom for share < 0."""
    hertz = ratio * parameters["reference_hz"]
    top = (1 << int(parameters["dco"]["band_bits"])) - 1
    if share > 0:
        factor = blocks.frequency(parameters, top, 1023) * (1 + share) / hertz
    else:
        factor = blocks.frequency(parameters, 0, 0) * (1 + share) / hertz
    return scaled_ring(parameters, factor)


def scaled_pump(parameters, factor):
    """The fit with the pump's current at every code multiplied by factor."""
    scaled = copy.deepcopy(parameters)
    pump = scaled["pump"]
    for key in ("up_a", "down_a"):
        pump[key] = [current * factor for current in pump[key]]
    return scaled


def reversed_control(parameters):
    """The fit with the ring's response to vctl reversed, which the loop sees as a pump of the wrong sign.

    The pump's currents can't go negative in a fit, so the sign is turned round at the ring instead.
    """
    reversed_fit = copy.deepcopy(parameters)
    dco = reversed_fit["dco"]
    dco["vctl_shares"] = [-share for share in dco["vctl_shares"]]
    return reversed_fit
