import json
import math
import os
from fractions import Fraction

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

# REGISTER MAP
CTRL, PHASE, STATUS, BAND, COARSE, FINE, KCAL_LOW, KCAL_HIGH, LOCKCNT = range(9)
ENABLE, RESTART, MANUAL, HOLD = 0x01, 0x02, 0x04, 0x08
STATE_IDLE, STATE_TRACK, STATE_ERROR = 1, 5, 7

OUTPUTS = ["reg_rdata", "band_therm", "line_en", "m_hi", "m_lo", "m_fine", "s_hi", "s_lo", "s_fine",
           "r_hi", "r_lo", "r_fine", "m_load", "ch_load", "cal", "locked", "lost", "cal_fail"]


def k_code(k_steps):
    """K in 6.6 fixed point."""
    return round(k_steps * 64)


# BEHAVIOURAL LINE
class Line:
    """Master and replica paths of the line, and the detector, with ideal steps.

    The master delay is n D + F s + L0 and the replica delay is L0. The detector
    says early when the master edge falls within the half period before a
    replica edge, so the master needs more delay.
    """

    def __init__(self, period_ps, coarse_ps, fine_ps, replica_ps=400.0):
        self.period_ps = period_ps
        self.coarse_ps = coarse_ps
        self.fine_ps = fine_ps
        self.replica_ps = replica_ps

    def delay(self, coarse, fine):
        return coarse * self.coarse_ps + fine * self.fine_ps + self.replica_ps

    def early(self, coarse, fine):
        lag = (self.replica_ps - self.delay(coarse, fine)) % self.period_ps
        return int(lag < self.period_ps / 2)


def one_hot(value, name):
    bits = int(value)
    if bits == 0 or bits & (bits - 1):
        raise AssertionError(f"{name} is not one-hot: {bits:08b}")
    return bits.bit_length() - 1


def tap(dut, prefix):
    hi = one_hot(getattr(dut, f"{prefix}_hi").value, f"{prefix}_hi")
    lo = one_hot(getattr(dut, f"{prefix}_lo").value, f"{prefix}_lo")
    return 8 * hi + lo, int(getattr(dut, f"{prefix}_fine").value)


async def run_clock(dut, line):
    """ck_ctl at a quarter of the reference, following the line's period."""
    while True:
        half_ps = round(2 * line.period_ps)
        dut.clk.value = 1
        await Timer(half_ps, unit="ps")
        dut.clk.value = 0
        await Timer(half_ps, unit="ps")


async def run_line(dut, line):
    """Detector decision two reference periods after each clock edge."""
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        coarse, fine = tap(dut, "m")
        decision = line.early(coarse, fine)
        await Timer(round(2 * line.period_ps), unit="ps")
        dut.early.value = decision


async def start(dut, line, with_line=True):
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.reg_en.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    cocotb.start_soon(run_clock(dut, line))
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)
    if with_line:
        return cocotb.start_soon(run_line(dut, line))
    return None


async def write(dut, addr, value):
    await FallingEdge(dut.clk)
    dut.reg_en.value = 1
    dut.reg_we.value = 1
    dut.reg_addr.value = addr
    dut.reg_wdata.value = value
    await FallingEdge(dut.clk)
    dut.reg_en.value = 0
    dut.reg_we.value = 0


async def read(dut, addr):
    await FallingEdge(dut.clk)
    dut.reg_en.value = 1
    dut.reg_we.value = 0
    dut.reg_addr.value = addr
    await FallingEdge(dut.clk)
    dut.reg_en.value = 0
    return int(dut.reg_rdata.value)


async def preset(dut, coarse, fine, k_steps, band=0):
    await write(dut, CTRL, MANUAL)
    await write(dut, BAND, band)
    await write(dut, COARSE, coarse)
    await write(dut, FINE, fine)
    await write(dut, KCAL_LOW, k_code(k_steps) & 0xFF)
    await write(dut, KCAL_HIGH, k_code(k_steps) >> 8)


async def sample(dut):
    """Outputs just after the next rising edge."""
    await RisingEdge(dut.clk)
    await ReadOnly()
    return {
        "master": tap(dut, "m"),
        "set": tap(dut, "s"),
        "reset": tap(dut, "r"),
        "ch_load": int(dut.ch_load.value),
        "locked": int(dut.locked.value),
        "lost": int(dut.lost.value),
        "line_en": int(dut.line_en.value),
    }


# MAPPING REFERENCE
def split(delay, k_steps):
    """Coarse tap and rounded fine code of a delay in fine steps."""
    coarse = min(math.floor(delay / k_steps), 63) if k_steps > 0 else 63
    fine = math.floor(delay - coarse * k_steps + Fraction(1, 2))
    return coarse, min(max(fine, 0), 31)


def reference_codes(word, period, k_steps):
    """Set and reset codes for a word, with P and K as the logic holds them."""
    ideal = Fraction(math.floor(word * period * 64 / 256), 64)
    return reference_from_ideal(ideal, period, k_steps)


def reference_from_ideal(ideal, period, k_steps):
    set_codes = split(ideal, k_steps)
    realised = set_codes[0] * k_steps + set_codes[1]
    reset_ideal = realised + period / 2
    if reset_ideal >= period:
        reset_ideal -= period
    return set_codes, split(reset_ideal, k_steps)


def held_period(coarse, fine, k_steps):
    k = Fraction(k_code(k_steps), 64)
    return coarse * k + fine, k


def enabled_groups(top_tap):
    """Groups of eight cells up to the one holding the cell after the top tap."""
    return (1 << (top_tap // 8 + 1)) - 1


# CASES
@cocotb.test()
async def reset_outputs(dut):
    """Every output bit is 0 or 1 during and after reset.

    This case runs first, so the logic starts from the simulator's unknown state.
    """
    line = Line(period_ps=2500, coarse_ps=36, fine_ps=10)
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.reg_en.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    cocotb.start_soon(run_clock(dut, line))

    unknown = set()
    for phase in ("in reset", "after release"):
        await ClockCycles(dut.clk, 3)
        await ReadOnly()
        for name in OUTPUTS:
            for index, bit in enumerate(reversed(str(getattr(dut, name).value))):
                if bit not in "01":
                    unknown.add((name, index))
                    dut._log.error("%s[%d] is %s %s", name, index, bit, phase)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    result_file = os.environ.get("DISTAL_LOGIC_RESULT", "reset_result.json")
    with open(result_file, "w") as handle:
        json.dump({"reset_unknown_outputs": len(unknown)}, handle)
    assert not unknown, f"{len(unknown)} unknown output bits"


@cocotb.test()
async def preset_lock(dut):
    """Manual preset 120 ps early at 400 MHz, then release."""
    line = Line(period_ps=2500, coarse_ps=36, fine_ps=10)
    await start(dut, line)
    await preset(dut, coarse=60, fine=22, k_steps=3.6)
    assert line.period_ps - line.delay(60, 22) + line.replica_ps == 120
    await write(dut, LOCKCNT, 4)
    await write(dut, CTRL, ENABLE)

    lock_cycle = None
    delays = []
    moves = []
    previous = (60, 22)
    for cycle in range(300):
        now = await sample(dut)
        if now["master"] != previous:
            moves.append((cycle, line.delay(*now["master"]) - line.delay(*previous)))
            previous = now["master"]
        if now["locked"] and lock_cycle is None:
            lock_cycle = cycle
        if lock_cycle is not None:
            assert now["locked"], f"lock dropped at cycle {cycle}"
        assert not now["lost"], f"lost set at cycle {cycle}"
        if cycle >= 100:
            delays.append(line.delay(*now["master"]))

    dut._log.info("locked after %s cycles, moves %s", lock_cycle, moves[:12])

    # steps of 4 on fresh decisions until the first reversal, then single steps
    # after four equal decisions
    large = [index for index, (_, change) in enumerate(moves) if abs(change) > 2 * line.fine_ps]
    assert large == list(range(len(large))) and len(large) >= 2, "acquisition steps"
    for (was, _), (now, change) in zip(moves, moves[1:]):
        if abs(change) > 2 * line.fine_ps:
            assert now - was == 3, f"acquisition step {now - was} cycles after the last"
        else:
            assert now - was >= 4, f"tracking step {now - was} cycles after the last"
    assert lock_cycle is not None and lock_cycle <= 40, f"locked after {lock_cycle} cycles"
    spread = max(delays) - min(delays)
    assert spread <= line.fine_ps + 1e-9, f"master moves over {spread} ps once locked"
    mean_lag = sum(delays) / len(delays) - line.replica_ps
    assert abs(mean_lag - line.period_ps) <= line.fine_ps, f"mean master delay {mean_lag} ps"


@cocotb.test()
async def period_step(dut):
    """A 5% period decrease while locked, through coarse boundaries."""
    line = Line(period_ps=2500, coarse_ps=39.5, fine_ps=10)
    k_steps = 3.95
    await start(dut, line)
    await preset(dut, coarse=62, fine=1, k_steps=k_steps)
    await write(dut, LOCKCNT, 8)
    await write(dut, CTRL, ENABLE)

    for cycle in range(100):
        now = await sample(dut)
    assert now["locked"], "no lock before the period step"

    line.period_ps = 2375
    previous = now["master"]
    coarse_moves = 0
    settled_cycle = None
    tail = []
    for cycle in range(400):
        now = await sample(dut)
        assert now["locked"], f"lock dropped at cycle {cycle} after the step"
        assert not now["lost"], f"lost set at cycle {cycle} after the step"
        if now["master"] != previous:
            was, is_ = previous, now["master"]
            change = line.delay(*is_) - line.delay(*was)
            held = held_period(*is_, k_steps)[0] - held_period(*was, k_steps)[0]
            assert 0 < abs(change) <= 1.5 * line.fine_ps, f"{was} to {is_} moves {change} ps"
            assert (change > 0) == (held > 0), f"{was} to {is_} reverses the delay"
            if is_[0] != was[0]:
                coarse_moves += 1
            previous = is_
        error = abs(line.delay(*now["master"]) - line.replica_ps - line.period_ps)
        if settled_cycle is None and error <= line.fine_ps:
            settled_cycle = cycle
        if cycle >= 300:
            tail.append(line.delay(*now["master"]))

    dut._log.info("resettled after %s cycles, %d coarse moves", settled_cycle, coarse_moves)
    assert coarse_moves >= 2, f"only {coarse_moves} coarse moves, no boundary crossed"
    assert settled_cycle is not None and settled_cycle <= 120, f"resettled after {settled_cycle} cycles"
    assert max(tail) - min(tail) <= line.fine_ps + 1e-9
    assert all(abs(d - line.replica_ps - line.period_ps) <= line.fine_ps for d in tail)


@cocotb.test()
async def mapping(dut):
    """Set and reset codes at K = 3.6, n = 35, F = 2 (P about 128)."""
    line = Line(period_ps=2500, coarse_ps=36, fine_ps=10)
    await start(dut, line)
    await preset(dut, coarse=35, fine=2, k_steps=3.6)
    period, k = held_period(35, 2, 3.6)

    for word in (10, 0, 64, 40, 200):
        await write(dut, PHASE, word)
        for _ in range(24):
            now = await sample(dut)
        expected = reference_codes(word, period, k)
        dut._log.info("word %d: set %s reset %s, expected %s", word, now["set"], now["reset"], expected)
        assert (now["set"], now["reset"]) == expected, f"word {word}"
        if word == 10:
            assert now["set"] == (1, 1)
        top_tap = max(now["master"][0], now["set"][0], now["reset"][0])
        assert now["line_en"] == enabled_groups(top_tap), f"line_en {now['line_en']:08b}"
    assert int(dut.m_load.value) == 1 and int(dut.cal.value) == 0


@cocotb.test()
async def word_walk(dut):
    """A word write from 0 to 128 walks the channel in steps of at most 32."""
    line = Line(period_ps=2500, coarse_ps=36, fine_ps=10)
    await start(dut, line)
    await preset(dut, coarse=62, fine=31, k_steps=3.6)
    period, k = held_period(62, 31, 3.6)
    await ClockCycles(dut.clk, 8)

    history = []

    async def monitor():
        while True:
            history.append(await sample(dut))

    watch = cocotb.start_soon(monitor())
    await ClockCycles(dut.clk, 4)
    await write(dut, PHASE, 128)
    await ClockCycles(dut.clk, 40)
    watch.cancel()
    first = history[0]

    # reference walk of the ideal set delay
    target = Fraction(math.floor(128 * period * 64 / 256), 64)
    ideal, walk = Fraction(0), []
    while ideal != target:
        ideal = min(ideal + 32, target)
        walk.append(reference_from_ideal(ideal, period, k))

    def codes(index):
        return history[index]["set"], history[index]["reset"]

    applied = []
    for index in range(1, len(history)):
        changed = codes(index) != codes(index - 1)
        if changed:
            applied.append(codes(index))
            assert history[index - 1]["ch_load"] == 0, f"codes changed under ch_load, cycle {index}"
            assert history[index]["ch_load"] == 0, f"codes changed under ch_load, cycle {index}"
        if index >= 2:
            loaded = codes(index - 1) != codes(index - 2)
            assert history[index]["ch_load"] == loaded, f"ch_load {history[index]['ch_load']} at cycle {index}"

    dut._log.info("applications %s, reference walk %s", applied, walk)
    assert len(applied) >= 3, f"{len(applied)} applications"

    # realised steps, with half a step of rounding at each end
    chain = [first["set"], *[codes[0] for codes in applied]]
    for was, now in zip(chain, chain[1:]):
        step = abs((now[0] - was[0]) * k + now[1] - was[1])
        assert step <= 33, f"set step of {float(step)} fine steps"
    chain = [first["reset"], *[codes[1] for codes in applied]]
    for was, now in zip(chain, chain[1:]):
        step = ((now[0] - was[0]) * k + now[1] - was[1]) % period
        step = min(step, period - step)
        assert step <= 33, f"reset step of {float(step)} fine steps"
    assert applied == walk


@cocotb.test()
async def registers(dut):
    """Reset values, manual writes, KCAL of 24.0 and the lost flag."""
    line = Line(period_ps=2500, coarse_ps=36, fine_ps=10)
    await start(dut, line, with_line=False)

    resets = {CTRL: 0, PHASE: 0, STATUS: STATE_IDLE << 4, BAND: 0, COARSE: 32, FINE: 16,
              KCAL_LOW: 0x00, KCAL_HIGH: 0x01, LOCKCNT: 16}
    for addr, value in resets.items():
        got = await read(dut, addr)
        assert got == value, f"register {addr} reads {got:#04x} after reset, not {value:#04x}"

    # loop codes ignore writes outside manual mode
    await write(dut, COARSE, 40)
    assert await read(dut, COARSE) == 32
    await write(dut, PHASE, 0x5A)
    assert await read(dut, PHASE) == 0x5A
    await write(dut, LOCKCNT, 7)
    assert await read(dut, LOCKCNT) == 7
    await write(dut, CTRL, HOLD | RESTART)
    assert await read(dut, CTRL) == HOLD, "restart does not clear itself"
    await write(dut, PHASE, 0)

    # K of 24.0 needs the high nibble
    await preset(dut, coarse=40, fine=0, k_steps=24.0, band=2)
    assert await read(dut, KCAL_LOW) == 0x00
    assert await read(dut, KCAL_HIGH) == 0x06
    assert await read(dut, COARSE) == 40
    assert await read(dut, BAND) == 2
    assert int(dut.band_therm.value) == 0b011
    await write(dut, PHASE, 1)
    for _ in range(8):
        now = await sample(dut)
    period, k = held_period(40, 0, 24.0)
    assert (now["set"], now["reset"]) == reference_codes(1, period, k) == ((0, 4), (20, 4))

    # lost from a coarse code below 16, cleared by writing 1
    await write(dut, COARSE, 15)
    await write(dut, CTRL, ENABLE)
    await ClockCycles(dut.clk, 4)
    status = await read(dut, STATUS)
    assert status == (STATE_ERROR << 4) | 0x02, f"STATUS {status:#04x}"
    assert int(dut.lost.value) == 1 and int(dut.locked.value) == 0
    await write(dut, STATUS, 0x00)
    assert await read(dut, STATUS) & 0x02, "lost cleared by a write of 0"
    await write(dut, STATUS, 0x02)
    status = await read(dut, STATUS)
    assert status == STATE_ERROR << 4, f"STATUS {status:#04x} after the clear"
    assert int(dut.lost.value) == 0


@cocotb.test()
async def lock_loss(dut):
    """A detector stuck at early while locked: lost after 512 decisions, then ERROR under hold."""
    line = Line(period_ps=2500, coarse_ps=36, fine_ps=10)
    detector = await start(dut, line)
    await preset(dut, coarse=60, fine=22, k_steps=3.6)
    await write(dut, LOCKCNT, 4)
    await write(dut, CTRL, ENABLE | HOLD)
    await ClockCycles(dut.clk, 60)
    assert await read(dut, STATUS) == (STATE_TRACK << 4) | 0x01

    detector.cancel()
    await FallingEdge(dut.clk)
    dut.early.value = 1
    lost_cycle = None
    for cycle in range(600):
        now = await sample(dut)
        if now["lost"]:
            lost_cycle = cycle
            break
        assert now["locked"], f"lock dropped before lost, cycle {cycle}"
    dut._log.info("lost after %s cycles of a stuck detector", lost_cycle)
    assert lost_cycle is not None and 512 <= lost_cycle <= 520, f"lost after {lost_cycle} cycles"
    assert now["locked"] == 0
    held = now["master"]
    await ClockCycles(dut.clk, 8)
    assert await read(dut, STATUS) == (STATE_ERROR << 4) | 0x02
    assert tap(dut, "m") == held, "codes moved in ERROR"

