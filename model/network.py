# Loop filter and header pole, discretised

import numpy as np

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
# Sub-steps of a reference cycle. The ripple pole (about 106 MHz) lies close to the reference's Nyquist
# frequency, where a bilinear transform at f_ref itself would fold it onto a negative real pole, so each
# element is transformed on a sub-step of T_ref / 80 and the cycle map is their composition.
SUBSTEPS = 80


def bilinear_pole(tau, step):
    """Bilinear transform of 1 / (1 + s tau) with its input held over a step: y' = a y + (1 - a) u."""
    if tau < 0 or step <= 0:
        raise ValueError("a pole needs tau >= 0 and a positive step")
    if tau == 0:
        return 0.0
    k = step / (2 * tau)
    return (1 - k) / (1 + k)


class Network:
    """The pump's load (R from vctl to vcm, C2 from vctl to ground) and the header pole, one sub-step at a time.

    State: v, the deviation of vctl from vcm, and w, the deviation that the ring sees through the header.
    step() takes the mean pump current into vctl over the sub-step and returns the mean of w over it.
    """

    def __init__(self, resistance, capacitance, header_tau, step=PERIOD / SUBSTEPS):
        if resistance <= 0 or capacitance < 0:
            raise ValueError("the loop filter needs R > 0 and C2 >= 0")
        self.resistance, self.step_s = resistance, step
        self.filter_pole = bilinear_pole(resistance * capacitance, step)
        self.header_pole = bilinear_pole(header_tau, step)
        self.v = self.w = 0.0

    def advance(self, current):
        # R and C2: C2 dv/dt = -v/R + i, so v follows R i through the ripple pole
        a = self.filter_pole
        v_next = a * self.v + (1 - a) * self.resistance * current
        v_mean = (self.v + v_next) / 2 if a else self.resistance * current
        self.v = v_next

        # Header: the ring's supply follows vctl through its own pole
        a = self.header_pole
        w_next = a * self.w + (1 - a) * v_mean
        w_mean = (self.w + w_next) / 2 if a else v_mean
        self.w = w_next
        return w_mean

    def cycle_matrices(self, substeps=SUBSTEPS):
        """The reference-cycle map of the linear path, for a charge q delivered in the first sub-step:

        x[k+1] = A x[k] + B q[k],  integral of w over the cycle = C x[k] + D q[k],  x = (v, w).
        """
        columns = []
        for start in ([1.0, 0.0], [0.0, 1.0], None):
            saved = (self.v, self.w)
            self.v, self.w = (0.0, 0.0) if start is None else start
            area = 0.0
            for index in range(substeps):
                charge = 1.0 if (start is None and index == 0) else 0.0
                area += self.advance(charge / self.step_s) * self.step_s
            columns.append((self.v, self.w, area))
            self.v, self.w = saved
        (v1, w1, c1), (v2, w2, c2), (vq, wq, cq) = columns
        return (np.array([[v1, v2], [w1, w2]]), np.array([vq, wq]), np.array([c1, c2]), cq)
