# Waveform measurements for the loop bench

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _clean(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs two equal columns of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, by linear interpolation."""
    time, value = _clean(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        at = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        at = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[at]) / (value[at + 1] - value[at])
    return time[at] + share * (time[at + 1] - time[at])


def frequency(edges, first=None, last=None):
    """Mean frequency over the edges from index first to last."""
    edges = np.asarray(edges, dtype=float)[first:last]
    if edges.size < 3:
        raise MeasureError("a frequency needs three edges or more")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference, divided):
    """Divided edge time less its reference edge, for each reference edge that has a divided edge within half a period.

    Positive means the divided clock lags. Returns (reference times, errors).
    """
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size < 3 or divided.size < 1:
        raise MeasureError("too few edges for a phase error")
    period = np.median(np.diff(reference))
    times, errors = [], []
    for edge in reference:
        nearest = divided[np.argmin(np.abs(divided - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no divided edge lies within half a period of any reference edge")
    return np.array(times), np.array(errors)


def lock(errors, decisions, window=40, hold=10e-12, centre=15e-12):
    """Lock on the last window cycles: the error stays within hold of its final value and within centre of zero,
    and the sampler gives both decisions.

    Returns (locked, index of the first cycle from which the error stays within hold of its final value).
    """
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.size < window or decisions.size < window:
        raise MeasureError(f"lock needs {window} cycles of errors and decisions")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("the phase errors hold NaN")
    final = np.mean(errors[-10:])
    outside = np.nonzero(np.abs(errors - final) > hold)[0]
    settled = int(outside[-1] + 1) if outside.size else 0
    tail = decisions[-window:]
    both = bool(np.any(tail == 1) and np.any(tail == 0))
    locked = settled <= errors.size - window and abs(final) <= centre and both
    return locked, settled


def step_change(values, at, before=2, after=1):
    """Mean of values over the after samples from index at, less their mean over the before samples ahead of it."""
    values = np.asarray(values, dtype=float)
    if at < before or at + after > values.size:
        raise MeasureError(f"a step at sample {at} needs {before} samples before it and {after} from it")
    window = values[at - before:at + after]
    if not np.all(np.isfinite(window)):
        raise MeasureError("the samples around the step hold NaN")
    return float(np.mean(values[at:at + after]) - np.mean(values[at - before:at]))


def trend(values, start, span):
    """Change across span samples from index start, from a straight-line fit, so that a dithered code reads
    as its drift and not as its last toggle."""
    values = np.asarray(values, dtype=float)
    if span < 3 or start < 0 or start + span > values.size:
        raise MeasureError(f"a trend over {span} samples from {start} does not fit in {values.size} samples")
    window = values[start:start + span]
    if not np.all(np.isfinite(window)):
        raise MeasureError("the samples of the trend hold NaN")
    slope = np.polyfit(np.arange(span), window, 1)[0]
    return float(slope * (span - 1))


def spur_dbc(edges, reference_hz):
    """Reference spur of a clock from its edge times: the phase modulation at reference_hz, as sidebands in dBc.

    The time error of each edge against a straight-line fit is the phase; its component at reference_hz, of
    peak amplitude beta radians, gives sidebands of beta / 2 each.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16 or not np.all(np.isfinite(edges)):
        raise MeasureError("a spur needs 16 finite edges or more")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    error = edges - (slope * index + offset)
    span = edges[-1] - edges[0]
    cycles = span * reference_hz
    if cycles < 4:
        raise MeasureError("a spur needs four reference cycles or more of edges")
    # Take whole reference cycles, so the sine and cosine sums are orthogonal to a constant.
    keep = edges <= edges[0] + math.floor(cycles) / reference_hz
    angle = 2 * math.pi * reference_hz * edges[keep]
    part = error[keep] - np.mean(error[keep])
    cosine = 2 * np.mean(part * np.cos(angle))
    sine = 2 * np.mean(part * np.sin(angle))
    beta = 2 * math.pi * math.hypot(cosine, sine) / slope
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def power_mw(time, current, volts, start, stop):
    """Mean power that a supply delivers over [start, stop], in mW.

    current is ngspice's branch current of the source, which is negative while the source delivers power.
    """
    time, current = _clean(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, current)
    mean = np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start)
    if mean > 0:
        raise MeasureError("the supply absorbs power, so its current is read with the wrong sign or node")
    return -mean * volts * 1e3


def read_table(path, wanted):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: {name: array}."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds NaN or infinity")
    found = {}
    for name in wanted:
        if name.lower() not in names:
            raise MeasureError(f"{path} has no column {name}")
        found[name] = rows[:, names.index(name.lower())]
    return found
