# Block equations: ring, pump, sampler and divider

import numpy as np

from .parameters import FINE_BITS, band_values, fine_share

FINE_CODES = np.arange(1 << FINE_BITS)


def fine_shape(parameters):
    """Share of the fine bank's span that each fine code switches off, from 0 at code 0 to 1 at 1023."""
    dco = parameters["dco"]
    return fine_share(FINE_CODES, dco["fine_weights"], dco["fine_knots"])


def band_period(parameters, band):
    """Ring period at fine code 0 and vctl at rest."""
    _check_band(parameters, band)
    return band_values(parameters["dco"], band)[0]


def band_span(parameters, band):
    """Period that the whole fine bank switches in a band."""
    _check_band(parameters, band)
    return band_values(parameters["dco"], band)[1]


def _check_band(parameters, band):
    bits = int(parameters["dco"]["band_bits"])
    if not 0 <= band < 1 << bits:
        raise ValueError(f"band {band} is outside 0 to {(1 << bits) - 1}")


def period_table(parameters):
    """Ring periods at vctl rest, by band and fine code."""
    shapes = fine_shape(parameters)
    bands = range(1 << int(parameters["dco"]["band_bits"]))
    return np.array([band_period(parameters, band) - band_span(parameters, band) * shapes for band in bands])


def period(parameters, band, fine):
    """Ring period at vctl rest for a band and a fine code."""
    if not 0 <= fine < 1 << FINE_BITS:
        raise ValueError(f"fine code {fine} is outside 0 to 1023")
    shape = fine_shape(parameters)[fine]
    return band_period(parameters, band) - band_span(parameters, band) * shape


def frequency(parameters, band, fine):
    return 1 / period(parameters, band, fine)


def kvf(parameters, band):
    """Kv/f (per volt of vctl below rest) in a band, interpolated in the band's period."""
    dco = parameters["dco"]
    return float(np.interp(band_period(parameters, band), dco["kvf_periods_s"], dco["kvf_per_v"]))


def frequency_share(parameters, band, deviation):
    """Fractional change of the ring frequency for vctl at deviation volts from rest (positive slows it).

    The curve is measured in one band and scaled by each band's Kv/f. It is held at the ends of the
    measured range.
    """
    dco = parameters["dco"]
    reference = float(np.interp(dco["shape_period_s"], dco["kvf_periods_s"], dco["kvf_per_v"]))
    scale = kvf(parameters, band) / reference
    return scale * float(np.interp(deviation, dco["vctl_offsets_v"], dco["vctl_shares"]))


def target_fine(parameters, band, hertz):
    """Fine code, with its fraction, at which a band runs at a frequency, or None outside the band."""
    shapes = fine_shape(parameters)
    wanted = (band_period(parameters, band) - 1 / hertz) / band_span(parameters, band)
    order = np.argsort(shapes)
    ranked = shapes[order]
    if not ranked[0] <= wanted <= ranked[-1]:
        return None
    index = min(int(np.searchsorted(ranked, wanted)), len(ranked) - 1)
    if index == 0:
        return float(order[0])
    low, high = ranked[index - 1], ranked[index]
    share = (wanted - low) / (high - low) if high > low else 0.0
    return float(order[index - 1] + share * (order[index] - order[index - 1]))


def target_codes(parameters, ratio):
    """Band whose mid-scale runs nearest N f_ref, and the fine code with its fraction that hits it exactly."""
    hertz = ratio * parameters["reference_hz"]
    bands = range(1 << int(parameters["dco"]["band_bits"]))
    band = min(bands, key=lambda candidate: abs(frequency(parameters, candidate, 512) - hertz))
    fine = target_fine(parameters, band, hertz)
    if fine is None:
        raise ValueError(f"no band reaches {hertz / 1e9:.3f} GHz")
    return band, fine


def fine_step_share(parameters, band, fine):
    """Fractional frequency step from a fine code to the next."""
    return period(parameters, band, fine) / period(parameters, band, fine + 1) - 1


def pump_current(parameters, code, direction, deviation=0.0):
    """Pump current in A at a code: direction "up" sinks from vctl, "down" sources into it.

    The code's current is interpolated between the measured codes, and it moves with vctl by the measured
    share per volt.
    """
    if code == 0:
        return 0.0
    if not 1 <= code <= 63:
        raise ValueError(f"pump code {code} is outside 0 to 63")
    pump = parameters["pump"]
    key = {"up": "up", "down": "down"}[direction]
    codes = pump["codes"]
    current = float(np.interp(code, [0] + codes, [0.0] + pump[f"{key}_a"]))
    slope = float(np.interp(code, pump["slope_codes"], pump[f"{key}_slope_per_v"]))
    return current * max(0.0, 1 + slope * deviation)


def loop_gain(parameters, code, band):
    """Proportional gain per reference cycle, G = Icp R Kv/f, with Icp the mean of the two directions."""
    current = (pump_current(parameters, code, "up") + pump_current(parameters, code, "down")) / 2
    return current * parameters["network"]["resistance_ohm"] * kvf(parameters, band)


def pump_code_for(parameters, band, gain):
    """Pump code whose G lies nearest a target."""
    return min(range(1, 64), key=lambda code: abs(loop_gain(parameters, code, band) - gain))


def high_cycles(m, a):
    """Ring cycles for which div is high: the swallow counter's first M - 2 prescaler cycles, of which the
    first A divide by 5."""
    if not 3 <= m <= 5 or not 0 <= a <= 3:
        raise ValueError(f"M = {m}, A = {a} is not a divider setting")
    return sum(5 if index < a else 4 for index in range(m - 2))
