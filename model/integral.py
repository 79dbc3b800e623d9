# Integral path of the logic, cycle by cycle

from collections import deque

FRACTION_BITS = 6
LOCK_SHIFT = 7
ACQUIRE_GAIN = 512
FULL_SCALE = (1 << 16) - 1
TOP_CODE = 1023


class IntegralPath:
    """The accumulator and modulator of rtl/pll_integral.sv, with the decision's latency.

    The gain is kept in 1/64 LSB: 8 LSB shifted right by ki_shift, halved at every sign change of the
    decisions down to 1/16 LSB. A decision made at reference edge k moves the fine code that holds from
    edge k + latency.
    """

    def __init__(self, fine, ki_shift, latency=2):
        if not 0 <= fine <= TOP_CODE:
            raise ValueError(f"fine code {fine} is outside 0 to {TOP_CODE}")
        if ki_shift < 0 or latency < 1:
            raise ValueError("ki_shift must be 0 or more and latency 1 or more")
        self.accumulator = fine << FRACTION_BITS
        self.shift = min(ki_shift, LOCK_SHIFT)
        self.last = None
        self.error = 0
        self.saturated = False
        self.pending = deque([None] * (latency - 1))

    @property
    def gain_lsb(self):
        return (ACQUIRE_GAIN >> self.shift) / (1 << FRACTION_BITS)

    @property
    def integer(self):
        return self.accumulator >> FRACTION_BITS

    def step(self, early):
        """Take the sampler's decision of this edge, and return the fine code for the next reference cycle."""
        self.pending.append(int(early))
        decision = self.pending.popleft()

        # Halve the gain on a sign change, then step and clamp the accumulator
        self.saturated = False
        if decision is not None:
            if self.last is not None and decision != self.last and self.shift < LOCK_SHIFT:
                self.shift += 1
            self.last = decision
            gain = ACQUIRE_GAIN >> self.shift
            stepped = self.accumulator - gain if decision else self.accumulator + gain
            self.saturated = not 0 <= stepped <= FULL_SCALE
            self.accumulator = min(FULL_SCALE, max(0, stepped))

        # Dither the fraction onto the integer code, holding the top code instead of wrapping
        total = self.error + (self.accumulator & ((1 << FRACTION_BITS) - 1))
        self.error = total & ((1 << FRACTION_BITS) - 1)
        carry = total >> FRACTION_BITS
        integer = self.integer
        return integer if integer == TOP_CODE else integer + carry
