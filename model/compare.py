# Model against a transistor run

import numpy as np

from . import parameters as parameter_file
from .run import simulate

CYCLES = 15
FINAL = 10


class CompareError(ValueError):
    pass


def agreement_pct(parameters, start, transistor_errors, cycles=CYCLES, latency=2):
    """RMS difference of the model's and the transistor run's phase errors over the first cycles, divided by
    the RMS of the transistor response about its final value (the mean of its last ten cycles), in %.

    transistor_errors are the run's phase errors in s, one a reference cycle from the first edge. The model
    starts from the run's first error unless start names phase_error_s.
    """
    parameter_file.check(parameters)
    errors = np.asarray(transistor_errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles + FINAL:
        raise CompareError(f"the comparison needs {cycles + FINAL} cycles of transistor phase errors")
    if not np.all(np.isfinite(errors)):
        raise CompareError("the transistor phase errors hold NaN")
    start = dict(start)
    start.setdefault("phase_error_s", float(errors[0]))
    model = simulate(parameters, start, cycles, latency)["phase_error_s"]
    if not np.all(np.isfinite(model)):
        raise CompareError("the model lost the divided edge within the compared cycles")
    final = np.mean(errors[-FINAL:])
    spread = np.sqrt(np.mean((errors[:cycles] - final) ** 2))
    if spread <= 0:
        raise CompareError("the transistor run has no response to compare with")
    miss = np.sqrt(np.mean((model - errors[:cycles]) ** 2))
    return float(100 * miss / spread)


def read_cycles(path):
    """Phase errors in s from the loop bench's cycles.csv (time_s, phase_error_s, vctl_v, fine_code, early)."""
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CompareError(f"can't read {path}: {error}") from None
    if table.shape[1] != 5 or table.shape[0] < CYCLES + FINAL:
        raise CompareError(f"{path} is not a table of cycles")
    return table[:, 1]
