import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

# REGISTER MAP
CTRL, PHASE, STATUS, BAND, COARSE, FINE, KCAL_LOW, KCAL_HIGH, LOCKCNT = range(9)
ENABLE, MANUAL = 0x01, 0x04

SETTINGS = json.loads(Path(os.environ["DISTAL_SETTLING"]).read_text())
PERIOD_PS = SETTINGS["period_ps"]


class FittedLine:
    """Master path less replica path, from the tap delays, offset and fine step of the line bench."""

    def __init__(self, settings):
        self.taps = settings["taps_ps"]
        self.offset = settings["offset_ps"]
        self.step = settings["step_ps"]

    def delay(self, coarse, fine):
        return self.taps[coarse] + self.offset + fine * self.step

    def error(self, coarse, fine):
        """Master edge less the next replica edge, wrapped to half a period."""
        return (self.delay(coarse, fine) + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2

    def early(self, coarse, fine):
        return int(self.error(coarse, fine) < 0)


def one_hot(value):
    bits = int(value)
    if bits == 0 or bits & (bits - 1):
        raise AssertionError(f"select is not one-hot: {bits:08b}")
    return bits.bit_length() - 1


def codes(dut, prefix):
    hi = one_hot(getattr(dut, f"{prefix}_hi").value)
    lo = one_hot(getattr(dut, f"{prefix}_lo").value)
    return 8 * hi + lo, int(getattr(dut, f"{prefix}_fine").value)


async def clock(dut):
    half = round(2 * PERIOD_PS)
    while True:
        dut.clk.value = 1
        await Timer(half, unit="ps")
        dut.clk.value = 0
        await Timer(half, unit="ps")


async def detector(dut, line):
    """Decision of the reference edge two periods after each logic clock edge."""
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        decision = line.early(*codes(dut, "m"))
        await Timer(round(2 * PERIOD_PS), unit="ps")
        dut.early.value = decision


async def write(dut, address, value):
    await RisingEdge(dut.clk)
    dut.reg_en.value = 1
    dut.reg_we.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    await RisingEdge(dut.clk)
    dut.reg_en.value = 0
    dut.reg_we.value = 0


@cocotb.test()
async def settling(dut):
    line = FittedLine(SETTINGS)
    for name in ("reg_en", "reg_we", "reg_addr", "reg_wdata", "early"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    cocotb.start_soon(clock(dut))
    await Timer(round(10 * PERIOD_PS), unit="ps")
    dut.rst_n.value = 1
    cocotb.start_soon(detector(dut, line))
    for _ in range(4):
        await RisingEdge(dut.clk)

    # PRESET AND RELEASE
    kcal = SETTINGS["kcal"]
    for address, value in ((CTRL, ENABLE | MANUAL), (BAND, SETTINGS["band"]), (COARSE, SETTINGS["coarse"]),
                           (FINE, SETTINGS["fine"]), (KCAL_LOW, kcal & 255), (KCAL_HIGH, kcal >> 8),
                           (LOCKCNT, SETTINGS["lock_count"])):
        await write(dut, address, value)
    await ReadOnly()
    start = codes(dut, "m")
    await write(dut, CTRL, ENABLE)

    # ACQUISITION AND LOCK
    trace, lock_clock = [], None
    for cycle in range(SETTINGS["clocks"]):
        await RisingEdge(dut.clk)
        await ReadOnly()
        trace.append([cycle, *codes(dut, "m"), line.error(*codes(dut, "m")), int(dut.locked.value),
                      int(dut.lost.value)])
        if lock_clock is None and int(dut.locked.value):
            lock_clock = cycle
        if lock_clock is not None and cycle >= lock_clock + SETTINGS["hold_clocks"]:
            break
    held = lock_clock is not None and all(row[4] == 1 and row[5] == 0 for row in trace[lock_clock:])
    word0 = {"set": codes(dut, "s"), "reset": codes(dut, "r"), "master": codes(dut, "m")}

    # WORD STEP
    applied = [word0]
    await write(dut, PHASE, SETTINGS["word"])
    for _ in range(SETTINGS["word_clocks"]):
        await RisingEdge(dut.clk)
        await ReadOnly()
        now = {"set": codes(dut, "s"), "reset": codes(dut, "r"), "master": codes(dut, "m")}
        if now["set"] != applied[-1]["set"] or now["reset"] != applied[-1]["reset"]:
            applied.append(now)

    result = {"start": start, "start_error_ps": line.error(*start), "lock_clock": lock_clock, "held": held,
              "trace": trace, "applied": applied, "locked_at_end": int(dut.locked.value),
              "lost_at_end": int(dut.lost.value)}
    Path(SETTINGS["result"]).write_text(json.dumps(result))
