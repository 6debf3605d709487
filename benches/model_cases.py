import json
import os
import sys
from pathlib import Path

import cocotb
import numpy
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

from closed_loop import CTRL, ENABLE, KCAL_HIGH, KCAL_LOW, PHASE, ClosedLoop, bits, read, write  # noqa: E402
from model.edge import LineParameters  # noqa: E402

SETTINGS = json.loads(Path(os.environ["DISTAL_MODEL"]).read_text())
RESET_CYCLES = 8              # reference cycles of power-on reset
HOLD_CLOCKS = 300             # logic cycles that lock must hold, past one periodic harmonic check


def start_state(frequency_mhz, seed):
    """Release phase, enable delay, first detector output, detector seed and phase word of one cold start."""
    random = numpy.random.default_rng([seed, round(frequency_mhz * 1000)])
    return {"release_ps": float(random.uniform(0, 4e6 / frequency_mhz)), "enable_clocks": int(random.integers(2, 10)),
            "early": int(random.integers(2)), "detector_seed": int(random.integers(1 << 31)),
            "word": int(random.integers(256))}


def logic_state(dut):
    try:
        return int(dut.ctrl.state.value)
    except (AttributeError, ValueError):
        return None


async def cold_start(dut, parameters, frequency_mhz, seed):
    period_ps = 1e6 / frequency_mhz
    state = start_state(frequency_mhz, seed)
    record = {"frequency_mhz": frequency_mhz, "seed": seed, **state, "locked": False, "cycles": None,
              "states": []}

    # POWER-ON RESET
    for name in ("reg_en", "reg_we", "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    loop = ClosedLoop(dut, parameters, period_ps, seed=state["detector_seed"])
    loop.start()
    dut.early.value = state["early"]
    await Timer(round(RESET_CYCLES * period_ps + state["release_ps"]), unit="ps")
    dut.rst_n.value = 1

    # WORD, THEN ENABLE WITHOUT A PRESET
    await ClockCycles(dut.clk, state["enable_clocks"])
    await write(dut, PHASE, state["word"])
    await write(dut, CTRL, ENABLE)
    # the write was taken at the rising edge half a logic cycle before write() returns
    start = loop.reference_cycles - 2

    # ACQUISITION
    last = None
    while loop.reference_cycles - start <= SETTINGS["limit_cycles"]:
        await RisingEdge(dut.clk)
        await ReadOnly()
        now = logic_state(dut)
        if now != last:
            record["states"].append([loop.reference_cycles - start, now, *loop.codes()[:3]])
            last = now
        if bits(dut.locked, "locked"):
            record["cycles"] = loop.reference_cycles - start
            break

    # HOLD AND FINAL CODES
    if record["cycles"] is not None:
        held = True
        for _ in range(HOLD_CLOCKS):
            await RisingEdge(dut.clk)
            await ReadOnly()
            held &= bool(bits(dut.locked, "locked")) and not bits(dut.lost, "lost")
        band, coarse, fine, cal = loop.codes()
        delay = parameters.delay_ps(band, coarse, fine, cal)
        kcal = await read(dut, KCAL_LOW) + 256 * (await read(dut, KCAL_HIGH) & 0x0F)
        record |= {"held": held, "band": band, "coarse": coarse, "fine": fine, "error_ps": float(loop.error_ps()),
                   "delay_periods": delay / period_ps, "kcal": kcal / 64, "cal_fail": bits(dut.cal_fail, "cal_fail")}
        # a lock one period away from T is the wrong harmonic
        record["locked"] = bool(held and abs(delay - period_ps) < period_ps / 4)
    loop.kill()
    await Timer(round(period_ps), unit="ps")
    return record


@cocotb.test()
async def cold_starts(dut):
    parameters = LineParameters.from_json(SETTINGS["parameters"])
    results = []
    for frequency_mhz in SETTINGS["frequencies_mhz"]:
        for seed in SETTINGS["seeds"]:
            record = await cold_start(dut, parameters, frequency_mhz, seed)
            dut._log.info("cold start %g MHz seed %d: %s", frequency_mhz, seed,
                          {key: value for key, value in record.items() if key != "states"})
            results.append(record)
            Path(SETTINGS["result"]).write_text(json.dumps(results, indent=1))
