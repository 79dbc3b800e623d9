# Analog core as a plant for the logic

import math

import numpy as np

from . import blocks
from .network import SUBSTEPS, Network
from .parameters import check

CONTROLS = ("bias_en", "osc_en", "pfd_en", "cp_en", "force_up", "force_dn", "band", "fine", "icp", "m", "a")


class Plant:
    """The analog core at one corner, one reference cycle at a time."""

    def __init__(self, parameters: dict, ratio: int, seed: int = 0, pfd_falling=False):
        check(parameters)
        self.parameters = parameters
        self.reference_period = 1 / parameters["reference_hz"]
        self.step = self.reference_period / SUBSTEPS
        self.periods = blocks.period_table(parameters)
        network = parameters["network"]
        self.network = Network(network["resistance_ohm"], network["capacitance_f"], network["header_tau_s"], self.step)
        self.vcm = parameters["bias"]["vcm_v"]
        self.sampler = parameters["sampler"]

        # Divider: ring cycles since div rose, at a random phase of its cycle
        self.ratio = ratio
        self.high = blocks.high_cycles(ratio >> 2, ratio & 3)
        self.count = float(np.random.default_rng(seed).uniform(0, ratio))
        self.div = self.count < self.high

        # With pfd_falling the PFD's enable passes a flop on the falling edge of ref, so a change of pfd_en
        # after a reference edge reaches the PFD half a period later
        self.pfd_falling = pfd_falling
        self.pfd_before = False

        self.bias_time = 0.0
        self.up = self.down = False
        self.decision = 0
        self.before = []
        self.before_level = self.div
        self.late_pulse = 0.0

    def preset(self, vctl=None, phase_error_s=0.0, band=0, fine=0):
        """Place the loop at a start: vctl (absolute, rest when None) and the next divided edge phase_error_s
        after the coming reference edge (before it when negative), the ring at band and fine.

        The bias counts as settled, the PFD is idle and the previous sampler decision follows the sign.
        """
        deviation = 0.0 if vctl is None else vctl - self.vcm
        self.network.v = self.network.w = deviation
        hertz = (1 + blocks.frequency_share(self.parameters, band, deviation)) / self.periods[band][fine]
        self.count = (self.ratio - hertz * phase_error_s) % self.ratio
        self.div = self.count < self.high
        self.bias_time = self.parameters["bias"]["settle_s"]
        self.pfd_before = True
        self.up = False
        self.down = phase_error_s < 0
        self.decision = int(phase_error_s < 0)
        self.before, self.before_level = [], self.div
        if phase_error_s < 0:
            self.before, self.before_level = [(phase_error_s, True)], False
            if not self.div:
                self.before.append((phase_error_s + self.high / hertz, False))
        # A leading div's pulse came before the start, so the first cycle takes it, late by its own width
        self.late_pulse = max(0.0, -phase_error_s)

    def cycle(self, controls: dict) -> dict:
        settings = {name: int(controls[name]) for name in CONTROLS}
        parameters, period, step = self.parameters, self.reference_period, self.step
        band, fine, icp = settings["band"], settings["fine"], settings["icp"]
        for name, value, size in (("band", band, len(self.periods)), ("fine", fine, 1024), ("icp", icp, 64)):
            if not 0 <= value < size:
                raise ValueError(f"{name} = {value} is outside 0 to {size - 1} for this ring and pump")

        # Bias: the pump and the ring work once it has settled
        self.bias_time = self.bias_time + period if settings["bias_en"] else 0.0
        ready = self.bias_time > parameters["bias"]["settle_s"]
        running = ready and settings["osc_en"]
        pumping = ready and settings["cp_en"]
        up_current = blocks.pump_current(parameters, icp, "up") if pumping else 0.0
        down_current = blocks.pump_current(parameters, icp, "down") if pumping else 0.0
        up_slope = _slope(parameters, icp, "up")
        down_slope = _slope(parameters, icp, "down")
        base = 1 / self.periods[band][fine]
        share = _share(parameters, band)

        # PFD: the reference edge sets up, and both flops clear together
        after = bool(settings["pfd_en"])
        enabled = self.pfd_before if self.pfd_falling else after
        self.pfd_before = after
        late, self.late_pulse = (self.late_pulse if enabled else 0.0), 0.0
        if enabled:
            self.up = True
            if self.down:
                self.up = self.down = False
        else:
            self.up = self.down = False

        transitions = []
        start_level = self.div
        cycles = 0.0
        vctl_area = 0.0
        for index in range(SUBSTEPS):
            begin = index * step
            v = self.network.v

            # A delayed enable reaches the PFD at the falling edge, and a disable clears it there
            if index == SUBSTEPS // 2 and enabled != after:
                enabled = after
                self.up = self.down = False

            # Predict this sub-step's divided edges from the frequency at its start, then correct them
            # once from the mean frequency that the pump's pulses give
            guess = base * (1 + share(self.network.w)) * step if running else 0.0
            rises = [when for when, _ in self._edges(guess, begin, rising_only=True, settings=None)]
            state = (self.network.v, self.network.w, self.up, self.down)
            for _ in range(2):
                self.network.v, self.network.w, self.up, self.down = state

                # Pump current: PFD pulses between the edges, plus any forced current
                up_time = down_time = 0.0
                moment = begin
                for when in rises + [begin + step]:
                    if self.up:
                        up_time += when - moment
                    if self.down:
                        down_time += when - moment
                    moment = when
                    if when < begin + step and enabled:
                        self.down = True
                        if self.up:
                            self.up = self.down = False
                up_time += step * settings["force_up"]
                down_time += step * settings["force_dn"] + min(step, max(0.0, late - begin))
                current = (-up_current * (1 + up_slope * v) * up_time
                           + down_current * (1 + down_slope * v) * down_time) / step if pumping else 0.0

                # Ring: advance by the mean frequency over the sub-step
                seen = self.network.advance(current)
                advance = base * (1 + share(seen)) * step if running else 0.0
                actual = [when for when, _ in self._edges(advance, begin, rising_only=True, settings=None)]
                if len(actual) == len(rises) and all(abs(a - b) < 1e-14 for a, b in zip(actual, rises)):
                    break
                rises = actual
            transitions += self._edges(advance, begin, rising_only=False, settings=settings)
            cycles += advance
            vctl_area += (v + self.network.v) / 2 * step

        # Sampler: the level of div just after the reference edge, with the offset of the last decision
        offset = self.sampler["after_lead_s"] if self.decision else self.sampler["after_lag_s"]
        history = self.before + transitions
        level = self.before_level
        for when, rising in history:
            if when <= offset:
                level = rising
        early = int(level)
        self.decision = early

        # Phase error: the divided edge nearest this reference edge
        rises = [when for when, rising in history if rising and abs(when) < period / 2]
        error = min(rises, key=abs) if rises else math.nan

        self.before = [(when - period, rising) for when, rising in transitions]
        self.before_level = start_level
        return {"early": early, "div_edges": [(when, int(rising)) for when, rising in transitions],
                "phase_error_s": error, "frequency_hz": cycles / period,
                "vctl": self.vcm + vctl_area / period}

    def _edges(self, advance, begin, rising_only, settings):
        """div's transitions while the ring advances by advance cycles from begin over one sub-step.

        With settings, the divider's state moves on and a terminal count takes the new M and A; without,
        the edges are only predicted.
        """
        count, ratio, high, level = self.count, self.ratio, self.high, self.div
        found = []
        used = 0.0
        while advance > 0:
            target = high if level else ratio
            if count + (advance - used) < target:
                count += advance - used
                break
            used += max(0.0, target - count)
            when = begin + used / advance * self.step
            count = target
            if level:
                level = False
                if not rising_only:
                    found.append((when, False))
            else:
                level, count = True, 0.0
                found.append((when, True))
                if settings is not None:
                    ratio = 4 * settings["m"] + settings["a"]
                    high = blocks.high_cycles(settings["m"], settings["a"])
        if settings is not None:
            self.count, self.ratio, self.high, self.div = count, ratio, high, level
        return found


def _share(parameters, band):
    """blocks.frequency_share for one band, as a function of the deviation alone."""
    dco = parameters["dco"]
    reference = float(np.interp(dco["shape_period_s"], dco["kvf_periods_s"], dco["kvf_per_v"]))
    scale = blocks.kvf(parameters, band) / reference
    offsets = dco["vctl_offsets_v"]
    shares = [scale * share for share in dco["vctl_shares"]]
    low, high = offsets[0], offsets[-1]
    segments = list(zip(offsets[:-1], offsets[1:], shares[:-1], shares[1:]))

    def share(deviation):
        deviation = min(high, max(low, deviation))
        for left, right, below, above in segments:
            if deviation <= right:
                return below + (above - below) * (deviation - left) / (right - left)
        return shares[-1]
    return share


def _slope(parameters, code, direction):
    pump = parameters["pump"]
    return float(np.interp(code, pump["slope_codes"], pump[f"{direction}_slope_per_v"]))
