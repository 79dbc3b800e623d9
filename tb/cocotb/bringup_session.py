# Bring-up session on the controller around the model

import json
import os

import cocotb

from harness import (AUTO_RECAL, BAND, CALCFG, COUNT, CTRL, DIVN, ENABLE, FINE, ICP, LOOPCFG, STATE_NAMES, STATUS,
                     TRIMDN, TRIMUP, Bench, band_step_lsb, load_parameters)

REGISTERS = {"CTRL": CTRL, "DIVN": DIVN, "STATUS": STATUS, "BAND": BAND, "FINE": FINE, "ICP": ICP,
             "CALCFG": CALCFG, "LOOPCFG": LOOPCFG, "COUNT": COUNT, "TRIMUP": TRIMUP, "TRIMDN": TRIMDN}
# STATUS bit that ends each wait, and the cal_fail bit that ends it early
WAITS = {"wait-cal": ("cal_done", 2), "wait-lock": ("lock", 0)}
CAL_FAIL = 3


def state_name(status):
    state = status >> 8 & 15
    return STATE_NAMES.get(state, str(state))


class Session:
    """Software's steps on the bench, each logged to the progress file as soon as it is done."""

    def __init__(self, dut):
        self.parameters = load_parameters()
        self.bench = Bench(dut, self.parameters, seed=int(os.environ.get("PLL_SEED", "1")))
        self.limit = int(os.environ.get("PLL_LOCK_CYCLES", "2500"))
        self.control = ENABLE | (AUTO_RECAL if os.environ.get("PLL_AUTO_RECAL", "1") == "1" else 0)
        self.band_step = int(os.environ["PLL_BAND_STEP"]) if os.environ.get("PLL_BAND_STEP") else None
        self.progress = open(os.environ["PLL_PROGRESS"], "a")
        self.origin = None

    def log(self, entry):
        self.progress.write(json.dumps(entry) + "\n")
        self.progress.flush()

    async def registers(self):
        values = {name: await self.bench.read(address) for name, address in REGISTERS.items()}
        values["state"] = state_name(values["STATUS"])
        return values

    async def reset(self):
        await self.bench.start()
        self.origin = ("reset", self.bench.cycle)
        return {"cycle": self.bench.cycle}

    async def write(self, name, value):
        if name == "calcfg":
            if value is None:
                value = self.band_step if self.band_step is not None else band_step_lsb(self.parameters)
            register, data = "CALCFG", value << 16 | 8 << 4 | 6
        elif name == "divn":
            register, data = "DIVN", value
        elif name == "enable":
            register, data = "CTRL", self.control
        elif name == "disable":
            register, data = "CTRL", 0
        else:
            register, data = "STATUS", 2
        entry = {"register": register, "data": data}
        try:
            entry["cycle"] = await self.bench.write(REGISTERS[register], data)
        except RuntimeError as refused:
            entry["error"] = str(refused)
            return entry
        if register in ("CTRL", "DIVN"):
            self.origin = (register, entry["cycle"])
        return entry

    async def wait(self, name):
        """Poll STATUS as software does until the flag is set, cal_fail is set or the limit has passed."""
        flag, bit = WAITS[name]
        start = self.bench.cycle
        while True:
            status = await self.bench.read(STATUS)
            waited = self.bench.cycle - start
            met = bool(status >> bit & 1)
            if met or status >> CAL_FAIL & 1 or waited >= self.limit:
                break
        entry = {"flag": flag, "met": met, "status": status, "waited": waited, "limit": self.limit,
                 "origin": self.origin[0], "cycles": self.bench.cycle - self.origin[1],
                 "state": state_name(status)}
        if not met:
            entry["registers"] = await self.registers()
        return entry

    async def run(self, steps):
        self.log({"event": "start", "steps": len(steps)})
        for index, (name, value) in enumerate(steps, 1):
            entry = {"index": index, "name": name, "value": value}
            try:
                if name == "reset":
                    entry.update(await self.reset())
                elif name in ("calcfg", "divn", "enable", "disable", "clear-lol"):
                    entry.update(await self.write(name, value))
                elif name in WAITS:
                    entry.update(await self.wait(name))
                elif name == "read":
                    entry["registers"] = await self.registers()
                else:
                    entry["error"] = f"unknown step {name!r}"
            except RuntimeError as refused:
                entry["error"] = str(refused)
            self.log(entry)
            if "error" in entry or entry.get("met") is False:
                break
        self.log({"event": "end", "cycle": self.bench.cycle})
        self.progress.close()


@cocotb.test()
async def session(dut):
    """The steps of PLL_STEPS in order, each logged to PLL_PROGRESS."""
    steps = json.loads(os.environ["PLL_STEPS"])
    await Session(dut).run(steps)
