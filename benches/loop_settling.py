import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from closed_loop import (BAND, COARSE, CTRL, ENABLE, FINE, KCAL_HIGH, KCAL_LOW, LOCKCNT, MANUAL, PHASE,
                         ClosedLoop, bits)
from model.edge import LineParameters

SETTINGS = json.loads(Path(os.environ["DISTAL_SETTLING"]).read_text())


def codes(dut, prefix):
    return (bits(getattr(dut, f"{prefix}_coarse"), f"{prefix}_coarse"),
            bits(getattr(dut, f"{prefix}_fine"), f"{prefix}_fine"))


def channel(dut):
    return {"set": codes(dut, "s"), "reset": codes(dut, "r"), "master": codes(dut, "m")}


@cocotb.test()
async def settling(dut):
    parameters = LineParameters.from_json(SETTINGS["parameters"])
    loop = ClosedLoop(dut, parameters, SETTINGS["period_ps"], seed=1)
    for name in ("reg_en", "reg_we", "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    loop.start()
    await Timer(round(10 * SETTINGS["period_ps"]), unit="ps")
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk)

    # PRESET AND RELEASE
    kcal = SETTINGS["kcal"]
    for address, value in ((CTRL, ENABLE | MANUAL), (BAND, SETTINGS["band"]), (COARSE, SETTINGS["coarse"]),
                           (FINE, SETTINGS["fine"]), (KCAL_LOW, kcal & 255), (KCAL_HIGH, kcal >> 8),
                           (LOCKCNT, SETTINGS["lock_count"])):
        await loop.write(dut, address, value)
    await ReadOnly()
    start = codes(dut, "m")
    start_error = loop.error_ps()
    await loop.write(dut, CTRL, ENABLE)

    # ACQUISITION AND LOCK
    trace, lock_clock = [], None
    for cycle in range(SETTINGS["clocks"]):
        await RisingEdge(dut.clk)
        await ReadOnly()
        master = codes(dut, "m")
        trace.append([cycle, *master, loop.error_ps(), int(dut.locked.value), int(dut.lost.value)])
        if lock_clock is None and int(dut.locked.value):
            lock_clock = cycle
        if lock_clock is not None and cycle >= lock_clock + SETTINGS["hold_clocks"]:
            break
    held = lock_clock is not None and all(row[4] == 1 and row[5] == 0 for row in trace[lock_clock:])
    applied = [channel(dut)]

    # WORD STEP
    await loop.write(dut, PHASE, SETTINGS["word"])
    for _ in range(SETTINGS["word_clocks"]):
        await RisingEdge(dut.clk)
        await ReadOnly()
        now = channel(dut)
        if now["set"] != applied[-1]["set"] or now["reset"] != applied[-1]["reset"]:
            applied.append(now)

    result = {"start": start, "start_error_ps": start_error, "lock_clock": lock_clock, "held": held,
              "trace": trace, "applied": applied, "locked_at_end": int(dut.locked.value),
              "lost_at_end": int(dut.lost.value)}
    Path(SETTINGS["result"]).write_text(json.dumps(result))
