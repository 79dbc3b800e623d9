# Jitter transfer of the sampled loop

import numpy as np

from . import blocks
from .network import SUBSTEPS, Network


def open_loop(parameters, code, band):
    """H(z) of the proportional path: the share of a phase error that the ring takes off, per cycle.

    A phase error e gives a charge -Icp e at the reference edge. The loop filter and the header turn it
    into a vctl deviation w, and the divided edge moves by Kv/f times the integral of w. At z = 1, H = G.
    """
    network = parameters["network"]
    period = 1 / parameters["reference_hz"]
    filter_ = Network(network["resistance_ohm"], network["capacitance_f"], network["header_tau_s"], period / SUBSTEPS)
    a, b, c, d = filter_.cycle_matrices()
    current = (blocks.pump_current(parameters, code, "up") + blocks.pump_current(parameters, code, "down")) / 2
    scale = blocks.kvf(parameters, band) * current

    def transfer(z):
        return scale * (c @ np.linalg.solve(z * np.eye(2) - a, b) + d)
    return transfer


def jitter_transfer(parameters, code, band, hertz):
    """Reference phase to output phase, T(z) = H / (z - 1 + H), on the unit circle at each frequency."""
    transfer = open_loop(parameters, code, band)
    period = 1 / parameters["reference_hz"]
    values = []
    for frequency in np.atleast_1d(hertz):
        z = np.exp(2j * np.pi * frequency * period)
        h = transfer(z)
        values.append(h / (z - 1 + h))
    return np.array(values)


def _grid(parameters):
    return np.geomspace(1e4, parameters["reference_hz"] / 2, 4000)


def bandwidth(parameters, code, band, ratio=None):
    """Closed-loop -3 dB frequency in Hz. ratio is accepted for the callers' sake: G, and so the
    bandwidth, does not depend on N."""
    grid = _grid(parameters)
    gain = np.abs(jitter_transfer(parameters, code, band, grid))
    below = np.nonzero(gain < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point below f_ref / 2")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(jitter_transfer(parameters, code, band, middle)[0]) < 1 / np.sqrt(2):
            high = middle
        else:
            low = middle
    return float(np.sqrt(low * high))


def peaking(parameters, code, band, ratio=None):
    """Largest gain of the jitter transfer in dB (0 when it never exceeds 1)."""
    gain = np.abs(jitter_transfer(parameters, code, band, _grid(parameters)))
    return float(max(0.0, 20 * np.log10(gain.max())))
