# Bring-up session that stops after its first step

import json
import os

import cocotb


@cocotb.test()
async def session(dut):
    """Log the start and one step, then fail as a crashed session would, without the end entry."""
    with open(os.environ["PLL_PROGRESS"], "a") as stream:
        stream.write(json.dumps({"event": "start", "steps": len(json.loads(os.environ["PLL_STEPS"]))}) + "\n")
        stream.write(json.dumps({"index": 1, "name": "reset", "value": None, "cycle": 6}) + "\n")
    raise RuntimeError("session stopped on purpose")
