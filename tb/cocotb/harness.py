# Controller around the loop model

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import blocks, parameters as parameter_file  # noqa: E402
from model.plant import Plant  # noqa: E402

PERIOD_PS = 4000
# The sampler's output moves this long after the reference edge at tt (DR-23)
EARLY_DELAY_PS = 22

CTRL, DIVN, STATUS, BAND, FINE, ICP, CALCFG, LOOPCFG, COUNT, TRIMUP, TRIMDN = range(0, 0x2C, 4)
ENABLE, AUTO_RECAL, MANUAL, FORCE_OE = 1, 2, 4, 8
STATE_NAMES = {0: "off", 1: "bias wait", 2: "band search", 3: "trim", 4: "acquisition", 5: "locked",
               6: "calibration failed", 7: "manual"}

OUTPUTS = ("bias_en", "osc_en", "pfd_en", "cp_en", "force_up", "force_dn", "band", "fine", "fine_unit", "icp", "m",
           "a", "oe", "lock")
FINE_UNITS = 15


def load_parameters():
    """The fit named by PLL_PARAMETERS."""
    path = os.environ.get("PLL_PARAMETERS")
    if not path:
        raise RuntimeError("PLL_PARAMETERS does not name a fit")
    return parameter_file.load(path)


def band_step_lsb(parameters):
    """CALCFG band step: the fine codes that one band moves the frequency, at the top of each band used.

    It is the median over the bands whose mid-scale lies between 2.9 and 5.1 GHz of 1023 less the code in the
    next band that gives the frequency of this band's code 1023.
    """
    bands = 1 << int(parameters["dco"]["band_bits"])
    steps = []
    for band in range(bands - 1):
        middle = blocks.frequency(parameters, band, 512)
        if not 2.9e9 <= middle <= 5.1e9:
            continue
        code = blocks.target_fine(parameters, band + 1, blocks.frequency(parameters, band, 1023))
        if code is not None:
            steps.append(1023 - code)
    if not steps:
        raise ValueError("no pair of bands between 2.9 and 5.1 GHz overlaps, so the fit gives no band step")
    steps.sort()
    return int(round(steps[len(steps) // 2]))


class Record:
    """The controller's outputs after one reference edge, and the plant's answer."""

    __slots__ = OUTPUTS + ("cycle", "early", "phase_error_s", "frequency_hz", "vctl")

    def __init__(self, cycle, outputs, result):
        self.cycle = cycle
        for name in OUTPUTS:
            setattr(self, name, outputs[name])
        self.early = result["early"]
        self.phase_error_s = result["phase_error_s"]
        self.frequency_hz = result["frequency_hz"]
        self.vctl = result["vctl"]


class Bench:
    """pll_ctrl in the simulator, the plant at the fitted corner, and software's register accesses."""

    def __init__(self, dut, parameters, seed=0):
        self.dut = dut
        self.parameters = parameters
        self.seed = seed
        self.band_mask = (1 << int(parameters["dco"]["band_bits"])) - 1
        self.history = []
        self.plant = None
        self.driver = None
        self.clock = None
        self.released = False
        self.acquire_phase = None

    @property
    def cycle(self):
        return int(get_sim_time("ps")) // PERIOD_PS

    async def start(self, parameters=None, seed=None, phase=None, acquire_phase=None):
        """Reset the controller with the clock running, then hand its outputs to a fresh plant.

        The divider starts at a phase drawn from the seed, or at phase, a fraction of its first divided cycle
        (0 just after a rising edge of div). With acquire_phase, the divider is moved once more on the edge
        before the PFD is first released, so that its next rising edge follows that edge by acquire_phase
        reference periods. A test keeps one Bench and starts it again for each run, because a second clock on
        ref_clk would fight the first.
        """
        dut = self.dut
        if parameters is not None:
            self.parameters = parameters
            self.band_mask = (1 << int(parameters["dco"]["band_bits"])) - 1
        if seed is not None:
            self.seed = seed
        if self.clock is None:
            self.clock = Clock(dut.ref_clk, PERIOD_PS, "ps")
            self.clock.start()
        if self.driver is not None:
            self.driver.cancel()
            self.driver = None
        self.released = False
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "early", "div"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0

        # Hold reset over a few edges of both clocks, with div toggling to release its own domain
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
            await Timer(PERIOD_PS // 2, "ps")
            dut.div.value = 1
            await Timer(PERIOD_PS // 4, "ps")
            dut.div.value = 0
        await RisingEdge(dut.ref_clk)
        await Timer(100, "ps")
        dut.rst_n.value = 1
        await RisingEdge(dut.ref_clk)
        await Timer(PERIOD_PS // 2, "ps")
        dut.div.value = 1
        await Timer(PERIOD_PS // 4, "ps")
        dut.div.value = 0
        await RisingEdge(dut.ref_clk)
        await ReadOnly()

        outputs = self.outputs()
        self.plant = Plant(self.parameters, 4 * outputs["m"] + outputs["a"], seed=self.seed, pfd_falling=True)
        if phase is not None:
            set_divider_phase(self.plant, phase)
        self.history = []
        self.acquire_phase = acquire_phase
        self.driver = cocotb.start_soon(self._drive())
        await Timer(1, "ps")
        self.released = True

    def outputs(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise RuntimeError(f"{name} is unknown ({value}) at {get_sim_time('ps')} ps")
            values[name] = int(value)

        # Stop on units that disagree with the binary code the plant is given
        units = sum(1 << unit for unit in range(FINE_UNITS) if values["fine"] >> 6 > unit)
        if values["fine_unit"] != units:
            raise RuntimeError(f"fine_unit is {values['fine_unit']:#06x} with fine at {values['fine']} "
                               f"at {get_sim_time('ps')} ps")
        return values

    async def _drive(self):
        """Call the plant at every reference edge, and drive early and div as it answers."""
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            outputs = self.outputs()

            # pfd_en leaves on the falling edge, so the plant takes the value that the port will show then
            controls = dict(outputs, band=outputs["band"] & self.band_mask, pfd_en=int(self.dut.pfd_enable.value))
            if self.acquire_phase is not None and controls["pfd_en"] and self.history:
                align_divider(self.plant, self.acquire_phase, self.history[-1].frequency_hz)
                self.acquire_phase = None
            result = self.plant.cycle(controls)
            self.history.append(Record(self.cycle, outputs, result))

            # Edges land on whole picoseconds inside the period, off the reference edges
            events = [(EARLY_DELAY_PS, "early", result["early"])]
            events += [(min(PERIOD_PS - 1, max(1, round(when * 1e12))), "div", level)
                       for when, level in result["div_edges"]]
            now = 0
            for when, name, level in sorted(events, key=lambda event: event[0]):
                if when > now:
                    await Timer(when - now, "ps")
                    now = when
                getattr(dut, name).value = level

    # APB, as software drives it
    async def transfer(self, write, address, data=0):
        """One APB transfer. Returns (read data, PSLVERR, cycle of the edge that completes it)."""
        if not self.released:
            raise RuntimeError(f"{'write to' if write else 'read of'} 0x{address:02x} before reset is released")
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(100, "ps")
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.ref_clk)
        await Timer(100, "ps")
        dut.penable.value = 1
        await RisingEdge(dut.ref_clk)
        done = self.cycle
        value, error = int(dut.prdata.value), int(dut.pslverr.value)
        await Timer(100, "ps")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value, error, done

    async def write(self, address, data):
        """Write a register; raise on PSLVERR. Returns the cycle at which the write takes effect."""
        _, error, done = await self.transfer(True, address, data)
        if error:
            raise RuntimeError(f"PSLVERR writing 0x{data:x} to 0x{address:02x}")
        return done

    async def read(self, address):
        value, error, _ = await self.transfer(False, address)
        if error:
            raise RuntimeError(f"PSLVERR reading 0x{address:02x}")
        return value

    async def status(self):
        value = await self.read(STATUS)
        return {"lock": value & 1, "lol": value >> 1 & 1, "cal_done": value >> 2 & 1, "cal_fail": value >> 3 & 1,
                "fine_sat": value >> 4 & 1, "state": value >> 8 & 15}

    async def configure(self, ratio, band_step=None, auto_recal=True):
        """Software's start: CALCFG with the band step, DIVN, then CTRL.enable. Returns the enable's cycle."""
        step = band_step_lsb(self.parameters) if band_step is None else band_step
        await self.write(CALCFG, step << 16 | 8 << 4 | 6)
        await self.write(DIVN, ratio)
        return await self.write(CTRL, ENABLE | (AUTO_RECAL if auto_recal else 0))

    # Waiting
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)
        await Timer(1, "ps")

    async def until(self, predicate, limit):
        """Wait up to limit cycles for a record that satisfies predicate. Returns it, or None."""
        for _ in range(limit):
            await RisingEdge(self.dut.ref_clk)
            await Timer(1, "ps")
            if self.history and predicate(self.history[-1]):
                return self.history[-1]
        return None

    def since(self, cycle):
        return [record for record in self.history if record.cycle >= cycle]


def set_divider_phase(plant, phase):
    """Place a fresh plant's divider at phase, a fraction of its divided cycle counted from div's rise."""
    if not 0 <= phase < 1:
        raise ValueError(f"divider phase {phase} is outside 0 to 1")
    plant.count = phase * plant.ratio
    plant.div = plant.count < plant.high
    plant.before_level = plant.div


def align_divider(plant, phase, frequency_hz):
    """Move the divider so that its next rising edge comes phase reference periods after this edge, with the
    ring at frequency_hz. Its level and the sampler's view of the last period follow the new state."""
    if not 0 <= phase < 1:
        raise ValueError(f"acquisition phase {phase} is outside 0 to 1")
    if not frequency_hz > 0:
        raise ValueError(f"can't place the divider with the ring at {frequency_hz} Hz")
    plant.count = (plant.ratio - phase * plant.reference_period * frequency_hz) % plant.ratio
    plant.div = plant.count < plant.high
    plant.before = []
    plant.before_level = plant.div
    plant.late_pulse = 0.0


def mean_frequency(records):
    values = [record.frequency_hz for record in records]
    return sum(values) / len(values) if values else math.nan


class Results:
    """Case results, one JSON line each, in the file that PLL_RESULTS names."""

    def __init__(self):
        path = os.environ.get("PLL_RESULTS")
        if not path:
            raise RuntimeError("PLL_RESULTS does not name a results file")
        self.path = Path(path)

    def add(self, entry):
        with self.path.open("a") as stream:
            stream.write(json.dumps(entry) + "\n")
