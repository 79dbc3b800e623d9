# Bring-up session on the controller around the model

import json
import os

import cocotb

from harness import (BAND, CALCFG, COUNT, CTRL, DIVN, ENABLE, AUTO_RECAL, FINE, ICP, LOOPCFG, STATE_NAMES, STATUS,
                     TRIMDN, TRIMUP, Bench, band_step_lsb, load_parameters)

REGISTERS = {"CTRL": CTRL, "DIVN": DIVN, "STATUS": STATUS, "BAND": BAND, "FINE": FINE, "ICP": ICP,
             "CALCFG": CALCFG, "LOOPCFG": LOOPCFG, "COUNT": COUNT, "TRIMUP": TRIMUP, "TRIMDN": TRIMDN}


async def dump(bench):
    values = {name: await bench.read(address) for name, address in REGISTERS.items()}
    status = values["STATUS"]
    values["state"] = STATE_NAMES.get(status >> 8 & 15, str(status >> 8 & 15))
    return values


@cocotb.test()
async def session(dut):
    """CALCFG, DIVN, CTRL.enable, wait for lock, read STATUS and the codes; then each further ratio in turn."""
    parameters = load_parameters()
    ratios = [int(text) for text in os.environ["PLL_RATIOS"].split(",")]
    limit = int(os.environ.get("PLL_LOCK_CYCLES", "2500"))
    step = int(os.environ["PLL_BAND_STEP"]) if os.environ.get("PLL_BAND_STEP") else band_step_lsb(parameters)
    control = ENABLE | (AUTO_RECAL if os.environ.get("PLL_AUTO_RECAL", "1") == "1" else 0)
    steps = []

    bench = Bench(dut, parameters, seed=int(os.environ.get("PLL_SEED", "1")))
    await bench.start()
    error = None
    try:
        print(f"bringup: CALCFG band step {step} LSB, DIVN {ratios[0]}, CTRL 0x{control:x}", flush=True)
        await bench.write(CALCFG, step << 16 | 8 << 4 | 6)
        await bench.write(DIVN, ratios[0])
        start = await bench.write(CTRL, control)
    except RuntimeError as refused:
        error, ratios = str(refused), []
    for index, ratio in enumerate(ratios):
        if index:
            print(f"bringup: DIVN {ratio}", flush=True)
            try:
                start = await bench.write(DIVN, ratio)
            except RuntimeError as refused:
                error = str(refused)
                break
        locked = await bench.until(lambda record: record.lock and record.cycle > start + 2, limit)
        cycles = None if locked is None else locked.cycle - start
        print(f"bringup: N {ratio}, " + (f"lock after {cycles} cycles" if locked else f"no lock in {limit} cycles"),
              flush=True)
        steps.append({"ratio": ratio, "cycles": cycles, "registers": await dump(bench)})
        if locked is None:
            break

    with open(os.environ["PLL_RESULTS"], "w") as stream:
        json.dump({"band_step": step, "steps": steps, "error": error}, stream)
