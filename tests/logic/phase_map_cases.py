import random
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, Timer
from cocotb.types import LogicArray

def rtl_fine_max():
    """Top fine code, the default of the mapper's FineMax."""
    path = Path(__file__).resolve().parents[2] / "rtl" / "phase_map.sv"
    found = re.search(r"parameter\s+int\s+FineMax\s*=\s*(\d+)", path.read_text())
    if not found:
        raise ValueError(f"no FineMax in {path}")
    return int(found.group(1))


SEED = 20240611
CYCLES = 40          # load edge to load edge
WALK_LIMIT = 2048    # 32 fine steps, 1/64 step
FINE_MAX = rtl_fine_max()

INPUTS = {"word": 8, "coarse_sum": 10, "fine_sum": 9, "k": 12}
RESULTS = ["target_ideal", "set_ideal", "walk_clamped", "set_tap", "set_fine",
           "reset_tap", "reset_fine", "map_period", "map_k"]

# word 0 at P = 0 and K = 4.0, every code at tap 0 and fine 0
RESET_INPUTS = {"word": 0, "coarse_sum": 0, "fine_sum": 0, "k": 256}
RESET_RESULTS = {"target_ideal": 0, "set_ideal": 0, "walk_clamped": 0, "set_tap": 0, "set_fine": 0,
                 "reset_tap": 0, "reset_fine": 0, "map_period": 0, "map_k": 256}


# REFERENCE
def divide_tap(dividend, divisor):
    """Coarse tap and remainder, the tap held at 63 for a quotient of 64 or more."""
    if dividend >= divisor * 64:
        return 63, (dividend - divisor * 63) % 2**19
    return dividend // divisor, dividend % divisor


def round_fine(remainder):
    """Fine code of a remainder in 1/128 step, at most FINE_MAX."""
    return min((remainder + 64) >> 7, FINE_MAX)


def period_of(coarse_sum, fine_sum, k):
    """P in 1/64 step from the sums of n and F over a block of 16, 18 bits kept."""
    return ((64 * fine_sum + k * coarse_sum) >> 4) % 2**18


def phase_map(word, coarse_sum, fine_sum, k, applied_ideal, walk_off=0):
    """Every result of the mapping, in the fixed-point units of the ports.

    applied_ideal is the set delay of the last published result, where the walk starts.
    """
    period = period_of(coarse_sum, fine_sum, k)
    target = word * period >> 8
    offset = target - applied_ideal
    if walk_off:
        set_ideal, clamped = target, 0
    elif offset > WALK_LIMIT:
        set_ideal, clamped = (applied_ideal + WALK_LIMIT) % 2**18, 1
    elif offset < -WALK_LIMIT:
        set_ideal, clamped = (applied_ideal - WALK_LIMIT) % 2**18, 1
    else:
        set_ideal, clamped = target, 0

    # set path, 1/128 step
    set_tap, set_remainder = divide_tap(2 * set_ideal, 2 * k)
    set_fine = round_fine(set_remainder)
    realised = (2 * set_ideal - set_remainder + 128 * set_fine) % 2**20

    # reset path, half a period on, wrapped at one period
    reset_sum = (realised + period) % 2**20
    if reset_sum >= 2 * period:
        reset_ideal = (reset_sum - 2 * period) % 2**19
    else:
        reset_ideal = reset_sum % 2**19
    reset_tap, reset_remainder = divide_tap(reset_ideal, 2 * k)

    return {"target_ideal": target, "set_ideal": set_ideal, "walk_clamped": clamped,
            "set_tap": set_tap, "set_fine": set_fine,
            "reset_tap": reset_tap, "reset_fine": round_fine(reset_remainder),
            "map_period": period, "map_k": k}


def target_of(word, period):
    return word * period >> 8


def block(coarse, fine, k, word=0):
    """Inputs of a block of 16 decisions at one code."""
    return {"word": word, "coarse_sum": 16 * coarse, "fine_sum": 16 * fine, "k": k}


def word_near(target, period, offset):
    """Word whose target lies nearest to target + offset at the given period."""
    if period == 0:
        return 0
    return min(max(round((target + offset) * 256 / period), 0), 255)


# BENCH
def read(dut, name):
    text = str(getattr(dut, name).value)
    if any(bit not in "01" for bit in text):
        raise AssertionError(f"{name} is {text}")
    return int(text, 2)


def drive(dut, inputs):
    for name, value in inputs.items():
        getattr(dut, name).value = value


def drive_unknown(dut):
    for name, width in INPUTS.items():
        getattr(dut, name).value = LogicArray("X" * width)


async def start(dut, inputs):
    """Clock, reset and first inputs; returns at the falling edge of the release."""
    drive(dut, inputs)
    dut.start.value = 1
    dut.restart.value = 0
    dut.walk_off.value = inputs.get("walk_off", 0)
    dut.rst_n.value = 0
    Clock(dut.clk, 10, unit="ns").start(start_high=False)
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


class Bench:
    """Drives the ports at falling edges and checks every published result.

    A result published at a load edge belongs to the inputs taken at the load
    edge before it, and its walk starts from the set delay published before it
    (0 after reset). The first load after reset is not marked by valid, so the
    inputs must stay put from reset until the first valid.
    """

    def __init__(self, dut, inputs):
        self.dut = dut
        self.driven = dict(inputs)
        self.latched = dict(inputs)
        self.applied = 0
        self.cycle = 0
        self.valid_cycles = []
        self.previous = None
        self.misses = []
        self.checked = 0

    async def step(self):
        """One clock; returns the inputs whose result was published, or None."""
        await FallingEdge(self.dut.clk)
        self.cycle += 1
        now = {name: read(self.dut, name) for name in RESULTS}
        published = None
        if read(self.dut, "valid"):
            self.valid_cycles.append(self.cycle)
            expected = phase_map(**self.latched, applied_ideal=self.applied)
            if now != expected:
                self.misses.append((dict(self.latched), self.applied, now, expected))
            self.checked += 1
            published = self.latched
            self.latched = dict(self.driven)
            self.applied = expected["set_ideal"]
        elif self.previous is not None and now != self.previous:
            changed = [name for name in RESULTS if now[name] != self.previous[name]]
            self.misses.append(("outputs moved without valid", self.cycle, changed))
        self.previous = now
        return published

    def drive(self, inputs):
        drive(self.dut, inputs)
        self.driven = dict(inputs)

    def report(self, limit=20, intervals=True):
        for miss in self.misses[:limit]:
            self.dut._log.error("miss: %s", miss)
        between = {b - a for a, b in zip(self.valid_cycles, self.valid_cycles[1:])}
        self.dut._log.info("%d results checked, %d misses, valid every %s cycles",
                           self.checked, len(self.misses), sorted(between))
        assert not self.misses, f"{len(self.misses)} misses, first {self.misses[0]}"
        if intervals:
            assert between == {CYCLES}, f"valid every {sorted(between)} cycles"


async def run_cases(dut, cases):
    """Each case is held from one valid to the next, so it is published by the valid after.

    The first case is taken at the load after reset and again at the first valid.
    """
    bench = Bench(dut, cases[0])
    await start(dut, cases[0])
    published = []
    while len(published) < len(cases) + 1:
        assert bench.cycle < (len(cases) + 3) * CYCLES, f"{len(published)} results in {bench.cycle} cycles"
        inputs = await bench.step()
        if inputs is None:
            continue
        published.append(inputs)
        if len(published) < len(cases):
            bench.drive(cases[len(published)])
    assert published == cases[:1] + cases, "cases were not published in order"
    bench.report()


# CASES
@cocotb.test()
async def reset_values(dut):
    """Outputs are known and at their reset values in reset, whatever the inputs."""
    drive_unknown(dut)
    dut.start.value = 1
    dut.restart.value = 0
    dut.walk_off.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    Clock(dut.clk, 10, unit="ns").start(start_high=False)
    for _ in range(3):
        await FallingEdge(dut.clk)
        assert {name: read(dut, name) for name in RESULTS} == RESET_RESULTS
        assert read(dut, "valid") == 0

    # reset values are the mapping of the reset inputs
    assert phase_map(**RESET_INPUTS, applied_ideal=0) == RESET_RESULTS

    # held until the first result; n = 32, F = 0 and K = 4.0 give P = 8192
    quarter = block(32, 0, 256, word=64)
    drive(dut, quarter)
    dut.rst_n.value = 1
    for cycle in range(1, CYCLES + 1):
        await FallingEdge(dut.clk)
        assert {name: read(dut, name) for name in RESULTS} == RESET_RESULTS, f"cycle {cycle}"
        assert read(dut, "valid") == 0, f"cycle {cycle}"
    await FallingEdge(dut.clk)
    assert read(dut, "valid") == 1
    result = {name: read(dut, name) for name in RESULTS}
    assert (result["set_tap"], result["set_fine"], result["reset_tap"], result["reset_fine"]) == (8, 0, 24, 0)
    assert result["map_period"] == 8192
    assert result == phase_map(**quarter, applied_ideal=0)

    # asynchronous: back to reset values between clock edges
    await ClockCycles(dut.clk, 7)
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    assert {name: read(dut, name) for name in RESULTS} == RESET_RESULTS
    assert read(dut, "valid") == 0


@cocotb.test()
async def hand_worked(dut):
    """Cases worked by hand, in 1/64 step for delays and 1/128 step inside the division.

    Each walk starts from the set delay of the case before, 0 for the first. The
    worked fine codes are held at a FINE_MAX of 20.
    """
    assert FINE_MAX == 20, "the worked cases hold fine codes at 20"
    k = 230                        # K = 3.6 as 6.6, 3.59375
    # n = 35, F = 2 over the block: P = (64 x 32 + 230 x 560) / 16 = 8178
    steady = {"coarse_sum": 560, "fine_sum": 32, "k": k}
    cases = [
        # u = 10 x 8178 / 256 = 319; 638 / 460 = 1 r 178, f = 242 >> 7 = 1;
        # reset 638 - 178 + 128 + 8178 = 8766 / 460 = 19 r 26, f = 0
        (steady | {"word": 10},
         {"target_ideal": 319, "set_ideal": 319, "walk_clamped": 0, "map_period": 8178,
          "set_tap": 1, "set_fine": 1, "reset_tap": 19, "reset_fine": 0}),
        # u = 4089 walks up from 319 to 2367; 4734 / 460 = 10 r 134, f = 198 >> 7 = 1;
        # reset 4734 - 134 + 128 + 8178 = 12906 / 460 = 28 r 26, f = 0
        (steady | {"word": 128},
         {"target_ideal": 4089, "set_ideal": 2367, "walk_clamped": 1, "map_period": 8178,
          "set_tap": 10, "set_fine": 1, "reset_tap": 28, "reset_fine": 0}),
        # u = 4089 within a walk step of 2367; 8178 / 460 = 17 r 358, f = 422 >> 7 = 3;
        # reset 8178 - 358 + 384 + 8178 = 16382 wraps at 16356 to 26, tap 0 and f = 0
        (steady | {"word": 128},
         {"target_ideal": 4089, "set_ideal": 4089, "walk_clamped": 0, "map_period": 8178,
          "set_tap": 17, "set_fine": 3, "reset_tap": 0, "reset_fine": 0}),
        # u = 0 walks down from 4089 to 2041; 4082 / 460 = 8 r 402, f = 466 >> 7 = 3;
        # reset 4082 - 402 + 384 + 8178 = 12242 / 460 = 26 r 282, f = 2
        (steady | {"word": 0},
         {"target_ideal": 0, "set_ideal": 2041, "walk_clamped": 1, "map_period": 8178,
          "set_tap": 8, "set_fine": 3, "reset_tap": 26, "reset_fine": 2}),
        # K = 40.0 and sums 57 and 20: P = (1280 + 145920) / 16 = 9200, u = 4600 walks up
        # from 2041 to 4089; 8178 / 5120 = 1 r 3058, f = 3122 >> 7 = 24, held at 20;
        # reset 8178 - 3058 + 2560 + 9200 = 16880 / 5120 = 3 r 1520, f = 12
        ({"word": 128, "coarse_sum": 57, "fine_sum": 20, "k": 2560},
         {"target_ideal": 4600, "set_ideal": 4089, "walk_clamped": 1, "map_period": 9200,
          "set_tap": 1, "set_fine": 20, "reset_tap": 3, "reset_fine": 12}),
        # then u = 4600; 9200 / 5120 = 1 r 4080, f = 4144 >> 7 = 32, held at 20;
        # reset 9200 - 4080 + 2560 + 9200 = 16880, f = 12 again
        ({"word": 128, "coarse_sum": 57, "fine_sum": 20, "k": 2560},
         {"target_ideal": 4600, "set_ideal": 4600, "walk_clamped": 0, "map_period": 9200,
          "set_tap": 1, "set_fine": 20, "reset_tap": 3, "reset_fine": 12}),
        # K = 2.0 at n = 63 and F = 31, a fine sum wider than the line gives:
        # P = (31744 + 129024) / 16 = 10048, u = 255 x 10048 / 256
        # = 10008 walks up from 4600 to 6648; 13296 / 256 = 51 r 240, f = 2;
        # reset 13296 - 240 + 256 + 10048 = 23360 wraps at 20096 to 3264 / 256 = 12 r 192, f = 2
        ({"word": 255, "coarse_sum": 1008, "fine_sum": 496, "k": 128},
         {"target_ideal": 10008, "set_ideal": 6648, "walk_clamped": 1, "map_period": 10048,
          "set_tap": 51, "set_fine": 2, "reset_tap": 12, "reset_fine": 2}),
        # then to 8696; 17392 >= 64 x 256, so tap 63 and r = 17392 - 16128 = 1264, f = 10;
        # reset 17392 - 1264 + 1280 + 10048 = 27456 wraps to 7360 / 256 = 28 r 192, f = 2
        ({"word": 255, "coarse_sum": 1008, "fine_sum": 496, "k": 128},
         {"target_ideal": 10008, "set_ideal": 8696, "walk_clamped": 1, "map_period": 10048,
          "set_tap": 63, "set_fine": 10, "reset_tap": 28, "reset_fine": 2}),
    ]
    applied = 0
    for inputs, worked in cases:
        expected = worked | {"map_k": inputs["k"]}
        assert phase_map(**inputs, applied_ideal=applied) == expected, \
            f"reference disagrees with the hand result for {inputs}"
        applied = expected["set_ideal"]

    await run_cases(dut, [inputs for inputs, _ in cases])


@cocotb.test()
async def edge_cases(dut):
    """Words 0 to 255 at K from 2.0 to 63.98, small and large P, and walks at and past their limit."""
    words = [0, 1, 64, 127, 128, 129, 192, 255]
    # 2.0, 3.6, 4.0, 6.92, 24.0, FINE_MAX + 0.5, just above it, 40.0, 63.98; then 0 and
    # 1.0, which calibration never gives
    k_top = 64 * FINE_MAX + 32
    k_codes = [128, 230, 256, 443, 1536, k_top, k_top + 1, 2560, 4095, 0, 64]
    # no decision, one F of 1, n of 1, 16, 35 with F 2, 63 with the top fine code, and the widest sums
    sums = [(0, 0), (0, 1), (16, 0), (256, 0), (560, 32), (1008, 16 * FINE_MAX), (1023, 511)]
    cases = []
    for k in k_codes:
        for coarse_sum, fine_sum in sums:
            for word in words:
                cases.append({"word": word, "coarse_sum": coarse_sum, "fine_sum": fine_sum, "k": k})

    # long walks both ways at n = 63 and the top fine code
    for k in [230, 1536, 4095]:
        for word in [0, 64, 128, 255, 0]:
            cases.append({"word": word, "coarse_sum": 1008, "fine_sum": 16 * FINE_MAX, "k": k})

    applied, expected = 0, []
    for case in cases:
        expected.append(phase_map(**case, applied_ideal=applied))
        expected[-1]["offset"] = expected[-1]["target_ideal"] - applied
        applied = expected[-1]["set_ideal"]
    assert any(result["walk_clamped"] and result["offset"] > 0 for result in expected)
    assert any(result["walk_clamped"] and result["offset"] < 0 for result in expected)
    assert any(result["set_fine"] == FINE_MAX and case["k"] > k_top for case, result in zip(cases, expected))
    assert any(result["reset_tap"] == 63 for result in expected)
    for result in expected:
        del result["offset"]
    await run_cases(dut, cases)


@cocotb.test()
async def walk_limits(dut):
    """A step of exactly the walk limit is taken whole, and one more is clamped, both ways."""
    # K = 63.98 with sums 256 and 4 gives P = (256 + 1048320) / 16 = 65536, where a
    # word of 8 gives 2048; sums 256 and 12 give P = 65568, where it gives 2049
    cases = [{"word": word, "coarse_sum": 256, "fine_sum": fine_sum, "k": 4095}
             for word, fine_sum in [(0, 4), (8, 4), (0, 4), (8, 12), (8, 12), (0, 12), (0, 12)]]
    applied, steps = 0, []
    for case in cases:
        result = phase_map(**case, applied_ideal=applied)
        steps.append((result["target_ideal"] - applied, result["walk_clamped"]))
        applied = result["set_ideal"]
    assert steps == [(0, 0), (2048, 0), (-2048, 0), (2049, 1), (1, 0), (-2049, 1), (-1, 0)], steps
    await run_cases(dut, cases)


@cocotb.test()
async def walk_off(dut):
    """With walk_off high a step of any length is taken whole, both ways, and the walk returns with it low.

    walk_off is not latched with the inputs but read at the clamp, while the bench already drives the next
    case, so it changes only between two cases whose results need no clamp.
    """
    steady = {"coarse_sum": 1008, "fine_sum": 16 * FINE_MAX, "k": 230}
    cases = [steady | {"word": word, "walk_off": off}
             for word, off in [(0, 1), (255, 1), (0, 1), (128, 1), (128, 1), (128, 0), (0, 0)]]
    applied, steps = 0, []
    for case in cases:
        result = phase_map(**case, applied_ideal=applied)
        steps.append((result["target_ideal"] - applied, result["walk_clamped"]))
        applied = result["set_ideal"]
    assert [clamped for _, clamped in steps] == [0, 0, 0, 0, 0, 0, 1], steps
    assert steps[1][0] > 4 * WALK_LIMIT and steps[2][0] < -4 * WALK_LIMIT and steps[3][0] > 2 * WALK_LIMIT, steps
    await run_cases(dut, cases)


@cocotb.test()
async def random_cases(dut):
    """Random words, codes and sums from a fixed seed, with walks of every length."""
    rng = random.Random(SEED)
    cases, target = [], 0
    for index in range(600):
        k = rng.randint(128, 4095)
        if index % 2:
            coarse, fine = rng.randint(16, 63), rng.randint(0, FINE_MAX)
            coarse_sum = 16 * coarse + rng.randint(-8, 8)
            fine_sum = max(16 * fine + rng.randint(-8, 8), 0)
        else:
            coarse_sum, fine_sum = rng.randint(0, 1023), rng.randint(0, 511)
        period = period_of(coarse_sum, fine_sum, k)
        if index % 3 == 0:
            word = rng.randint(0, 255)
        else:
            word = word_near(target, period, rng.randint(-3000, 3000))
        cases.append({"word": word, "coarse_sum": coarse_sum, "fine_sum": fine_sum, "k": k})
        target = target_of(word, period)
    await run_cases(dut, cases)


@cocotb.test()
async def inputs_latched(dut):
    """Inputs that change every cycle: each result follows the inputs of its own load edge."""
    rng = random.Random(SEED + 1)

    def draw():
        return block(rng.randint(16, 63), rng.randint(0, FINE_MAX), rng.randint(128, 4095), word=rng.randint(0, 255))

    first = draw()
    bench = Bench(dut, first)
    await start(dut, first)
    while not bench.valid_cycles:
        await bench.step()
        assert bench.cycle <= 2 * CYCLES, "no result after reset"
    assert bench.valid_cycles[0] == CYCLES + 1, f"first result at cycle {bench.valid_cycles[0]}"

    for _ in range(40 * CYCLES):
        bench.drive(draw())
        await bench.step()
    assert bench.checked >= 40, f"only {bench.checked} results"
    bench.report()


@cocotb.test()
async def restart_drops(dut):
    """A restart at any cycle of a mapping drops its result, and the next result takes the inputs of the
    load after the restart and walks from the last published set delay."""
    steady = block(35, 2, 230)
    bench = Bench(dut, steady)
    await start(dut, steady)

    # Each restart comes a given number of cycles after valid, with a word that
    # needs a walk, so a dropped clamp would move the start of the next walk.
    for delay in range(CYCLES):
        while await bench.step() is None:
            assert bench.cycle < (delay + 3) * 3 * CYCLES, "no result"
        bench.drive(steady | {"word": 128 * (delay % 2)})
        for _ in range(delay):
            await bench.step()
        dut.restart.value = 1
        await bench.step()
        dut.restart.value = 0
        bench.latched = dict(bench.driven)
        for steps in range(1, 2 * CYCLES):
            if await bench.step() is not None:
                break
        assert steps == CYCLES + 1, f"result {steps} cycles after a restart {delay} cycles after valid"
    bench.report(intervals=False)
