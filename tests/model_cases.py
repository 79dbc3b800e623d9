# Parameter sets for the model's tests

import copy
import math

# A ring of 16 bands whose period at fine 0 falls by 16 ps a band from 420 ps, with a binary fine bank
# that spans 20% of the period, Kv/f 1 per volt, a 10 kOhm and 150 fF filter and a 20 uA pump at code 20
BASE = {
    "reference_hz": 250e6,
    "bias": {"vcm_v": 0.35, "settle_s": 10e-9},
    "pump": {"codes": [1, 20, 63], "up_a": [1e-6, 20e-6, 63e-6], "down_a": [1e-6, 20e-6, 63e-6],
             "slope_codes": [1, 63], "up_slope_per_v": [0.0, 0.0], "down_slope_per_v": [0.0, 0.0]},
    "network": {"resistance_ohm": 10e3, "capacitance_f": 150e-15, "header_tau_s": 0.0},
    "dco": {"band_bits": 4, "period0_s": 420e-12, "band_span_s": 240e-12, "band_weights": [2 ** bit / 15 for bit in range(4)],
            "band_bend": [0.0, 0.0], "span_fit": [0.0, 0.2, 0.0], "measured_bands": [], "shape_period_s": 300e-12,
            "fine_weights": [2 ** bit / 1023 for bit in range(10)], "fine_knots": [[0, 0.0], [1023, 0.0]],
            "kvf_periods_s": [100e-12, 500e-12], "kvf_per_v": [1.0, 1.0],
            "vctl_offsets_v": [-0.1, 0.0, 0.1], "vctl_shares": [0.1, 0.0, -0.1]},
    "sampler": {"after_lag_s": 0.0, "after_lead_s": 0.0},
}


def parameters(**changes):
    """BASE with section.key=value changes, given as section__key=value."""
    result = copy.deepcopy(BASE)
    for name, value in changes.items():
        section, key = name.split("__")
        result[section][key] = value
    return result


def first_order_bandwidth(gain, reference_hz=250e6):
    """-3 dB point of T(z) = G / (z - 1 + G), the loop with no ripple pole."""
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    return math.acos(cosine) * reference_hz / (2 * math.pi)
