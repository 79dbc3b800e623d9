# Two short logic cases with known outcomes, for the bench's tests

from harness import CTRL, ENABLE, Bench, load_parameters
from logic_cases import case, first


@case("bias_en one cycle after the CTRL write takes effect, osc_en 25 cycles after bias_en")
async def bias_wait(dut, check):
    bench = Bench(dut, load_parameters(), seed=1)
    await bench.start()
    enabled = await bench.write(CTRL, ENABLE)
    await bench.cycles(40)
    records = bench.since(enabled)
    bias = first(records, lambda record: record.bias_en)
    ring = first(records, lambda record: record.osc_en)
    check("bias_en rises one cycle after the write", bias is not None and bias.cycle - enabled == 1)
    check("osc_en rises 25 cycles after bias_en", ring is not None and bias is not None and ring.cycle - bias.cycle == 25)


@case("oe high 40 cycles after enable, which the controller never does, so this case fails")
async def oe_without_lock(dut, check):
    bench = Bench(dut, load_parameters(), seed=2)
    await bench.start()
    await bench.write(CTRL, ENABLE)
    await bench.cycles(40)
    check("oe high", bench.history[-1].oe == 1)
