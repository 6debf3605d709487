import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, Timer
from cocotb.types import LogicArray

SEED = 20240611
CYCLES = 25          # load edge to load edge
WALK_LIMIT = 2048    # 32 fine steps, 1/64 step

INPUTS = {"word": 8, "period": 18, "k": 12, "applied_ideal": 18}
RESULTS = ["target_ideal", "set_ideal", "walk_clamped", "set_tap", "set_fine",
           "reset_tap", "reset_fine", "map_period", "map_k"]

# word 0 at P = 32 x 4.0 + 16 and K = 4.0
RESET_INPUTS = {"word": 0, "period": 9216, "k": 256, "applied_ideal": 0}
RESET_RESULTS = {"target_ideal": 0, "set_ideal": 0, "walk_clamped": 0, "set_tap": 0, "set_fine": 0,
                 "reset_tap": 18, "reset_fine": 0, "map_period": 9216, "map_k": 256}


# REFERENCE
def divide_tap(dividend, divisor):
    """Coarse tap and remainder, the tap held at 63 for a quotient of 64 or more."""
    if dividend >= divisor * 64:
        return 63, (dividend - divisor * 63) % 2**19
    return dividend // divisor, dividend % divisor


def round_fine(remainder):
    """Fine code of a remainder in 1/128 step, at most 31."""
    return min((remainder + 64) >> 7, 31)


def phase_map(word, period, k, applied_ideal):
    """Every result of the mapping, in the fixed-point units of the ports."""
    target = word * period >> 8
    offset = target - applied_ideal
    if offset > WALK_LIMIT:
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


def applied_near(target, offset):
    return min(max(target + offset, 0), 2**18 - 1)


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
    dut.rst_n.value = 0
    Clock(dut.clk, 10, unit="ns").start(start_high=False)
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


class Bench:
    """Drives the ports at falling edges and checks every published result.

    A result published at a load edge belongs to the inputs taken at the load
    edge before it. The first load after reset is not marked by valid, so the
    inputs must stay put from reset until the first valid.
    """

    def __init__(self, dut, inputs):
        self.dut = dut
        self.driven = dict(inputs)
        self.latched = dict(inputs)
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
            expected = phase_map(**self.latched)
            if now != expected:
                self.misses.append((dict(self.latched), now, expected))
            self.checked += 1
            published = self.latched
            self.latched = dict(self.driven)
        elif self.previous is not None and now != self.previous:
            changed = [name for name in RESULTS if now[name] != self.previous[name]]
            self.misses.append(("outputs moved without valid", self.cycle, changed))
        self.previous = now
        return published

    def drive(self, inputs):
        drive(self.dut, inputs)
        self.driven = dict(inputs)

    def report(self, limit=20):
        for miss in self.misses[:limit]:
            self.dut._log.error("miss: %s", miss)
        intervals = {b - a for a, b in zip(self.valid_cycles, self.valid_cycles[1:])}
        self.dut._log.info("%d results checked, %d misses, valid every %s cycles",
                           self.checked, len(self.misses), sorted(intervals))
        assert not self.misses, f"{len(self.misses)} misses, first {self.misses[0]}"
        assert intervals == {CYCLES}, f"valid every {sorted(intervals)} cycles"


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
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    Clock(dut.clk, 10, unit="ns").start(start_high=False)
    for _ in range(3):
        await FallingEdge(dut.clk)
        assert {name: read(dut, name) for name in RESULTS} == RESET_RESULTS
        assert read(dut, "valid") == 0

    # reset values are the mapping of the reset inputs
    assert phase_map(**RESET_INPUTS) == RESET_RESULTS

    # held until the first result
    quarter = RESET_INPUTS | {"word": 64, "applied_ideal": 2304}
    drive(dut, quarter)
    dut.rst_n.value = 1
    for cycle in range(1, CYCLES + 1):
        await FallingEdge(dut.clk)
        assert {name: read(dut, name) for name in RESULTS} == RESET_RESULTS, f"cycle {cycle}"
        assert read(dut, "valid") == 0, f"cycle {cycle}"
    await FallingEdge(dut.clk)
    assert read(dut, "valid") == 1
    result = {name: read(dut, name) for name in RESULTS}
    assert (result["set_tap"], result["set_fine"], result["reset_tap"], result["reset_fine"]) == (9, 0, 27, 0)
    assert result == phase_map(**quarter)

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
    """Cases worked by hand, in 1/64 step for delays and 1/128 step inside the division."""
    k = 230                        # K = 3.6 as 6.6, 3.59375
    period = 35 * k + 2 * 64       # n = 35, F = 2: P = 8178
    cases = [
        # u = 10 x 8178 / 256 = 319; 638 / 460 = 1 r 178, f = 242 >> 7 = 1;
        # reset 638 - 178 + 128 + 8178 = 8766 / 460 = 19 r 26, f = 0
        ({"word": 10, "period": period, "k": k, "applied_ideal": 319},
         {"target_ideal": 319, "set_ideal": 319, "walk_clamped": 0,
          "set_tap": 1, "set_fine": 1, "reset_tap": 19, "reset_fine": 0}),
        # u = 4089 walks up from 0 to 2048; 4096 / 460 = 8 r 416, f = 480 >> 7 = 3;
        # reset 4096 - 416 + 384 + 8178 = 12242 / 460 = 26 r 282, f = 2
        ({"word": 128, "period": period, "k": k, "applied_ideal": 0},
         {"target_ideal": 4089, "set_ideal": 2048, "walk_clamped": 1,
          "set_tap": 8, "set_fine": 3, "reset_tap": 26, "reset_fine": 2}),
        # u = 0 walks down from 5000 to 2952; 5904 / 460 = 12 r 384, f = 3;
        # reset 5904 + 8178 = 14082 / 460 = 30 r 282, f = 2
        ({"word": 0, "period": period, "k": k, "applied_ideal": 5000},
         {"target_ideal": 0, "set_ideal": 2952, "walk_clamped": 1,
          "set_tap": 12, "set_fine": 3, "reset_tap": 30, "reset_fine": 2}),
        # u = 6389; 12778 / 460 = 27 r 358, f = 3; reset 12778 - 358 + 384 + 8178
        # = 20982 wraps at 16356 to 4626 / 460 = 10 r 26, f = 0
        ({"word": 200, "period": period, "k": k, "applied_ideal": 6389},
         {"target_ideal": 6389, "set_ideal": 6389, "walk_clamped": 0,
          "set_tap": 27, "set_fine": 3, "reset_tap": 10, "reset_fine": 0}),
        # K = 40.0, P = 9200, u = 4600; 9200 / 5120 = 1 r 4080, f = 4144 >> 7 = 32,
        # held at 31; reset 9200 - 4080 + 3968 + 9200 = 18288 / 5120 = 3 r 2928, f = 23
        ({"word": 128, "period": 9200, "k": 2560, "applied_ideal": 4600},
         {"target_ideal": 4600, "set_ideal": 4600, "walk_clamped": 0,
          "set_tap": 1, "set_fine": 31, "reset_tap": 3, "reset_fine": 23}),
        # K = 2.0, P = 2^18 - 1, u = 261119; 522238 >= 64 x 256, so tap 63 and
        # r = 522238 - 63 x 256 = 506110, f = 31; reset 63 x 256 + 3968 + 262143
        # = 282239, again tap 63 and f = 31
        ({"word": 255, "period": 2**18 - 1, "k": 128, "applied_ideal": 261119},
         {"target_ideal": 261119, "set_ideal": 261119, "walk_clamped": 0,
          "set_tap": 63, "set_fine": 31, "reset_tap": 63, "reset_fine": 31}),
    ]
    for inputs, worked in cases:
        expected = worked | {"map_period": inputs["period"], "map_k": inputs["k"]}
        assert phase_map(**inputs) == expected, f"reference disagrees with the hand result for {inputs}"

    await run_cases(dut, [inputs for inputs, _ in cases])


@cocotb.test()
async def edge_cases(dut):
    """Words 0 to 255 at K from 2.0 to 63.98, small and large P, with and without a walk."""
    words = [0, 1, 64, 127, 128, 129, 192, 255]
    # 2.0, 3.6, 4.0, 6.92, 24.0, 31.5, just above 31.5, 40.0, 63.98; then 0 and 1.0,
    # which calibration never gives
    k_codes = [128, 230, 256, 443, 1536, 2016, 2017, 2560, 4095, 0, 64]
    cases = []
    for k in k_codes:
        for period in sorted({1, 64, 16 * k, 35 * k + 2 * 64, 63 * k + 31 * 64, 2**18 - 1}):
            for word in words:
                cases.append({"word": word, "period": period, "k": k,
                              "applied_ideal": target_of(word, period)})

    # walk clamped up and down, and the limits of the walk
    for k in [230, 1536, 4095]:
        for period in [16 * k, 63 * k + 31 * 64]:
            for word in [0, 64, 128, 255]:
                target = target_of(word, period)
                for applied in [0, 2**18 - 1] + [applied_near(target, offset)
                                                 for offset in (-2049, -2048, 2048, 2049)]:
                    cases.append({"word": word, "period": period, "k": k, "applied_ideal": applied})

    expected = [phase_map(**case) for case in cases]
    assert any(result["walk_clamped"] and result["set_ideal"] > case["applied_ideal"]
               for case, result in zip(cases, expected))
    assert any(result["walk_clamped"] and result["set_ideal"] < case["applied_ideal"]
               for case, result in zip(cases, expected))
    assert any(result["set_fine"] == 31 and case["k"] > 2016 for case, result in zip(cases, expected))
    assert any(result["reset_tap"] == 63 for result in expected)
    await run_cases(dut, cases)


@cocotb.test()
async def random_cases(dut):
    """Random words, codes and applied delays from a fixed seed."""
    rng = random.Random(SEED)
    cases = []
    for index in range(600):
        k = rng.randint(128, 4095)
        word = rng.randint(0, 255)
        if index % 2:
            period = rng.randint(16, 63) * k + rng.randint(0, 31) * 64
        else:
            period = rng.randint(0, 2**18 - 1)
        if index % 3 == 0:
            applied = rng.randint(0, 2**18 - 1)
        else:
            applied = applied_near(target_of(word, period), rng.randint(-3000, 3000))
        cases.append({"word": word, "period": period, "k": k, "applied_ideal": applied})
    await run_cases(dut, cases)


@cocotb.test()
async def inputs_latched(dut):
    """Inputs that change every cycle: each result follows the inputs of its own load edge."""
    rng = random.Random(SEED + 1)

    def draw():
        k = rng.randint(128, 4095)
        word = rng.randint(0, 255)
        period = rng.randint(16, 63) * k + rng.randint(0, 31) * 64
        return {"word": word, "period": period, "k": k,
                "applied_ideal": applied_near(target_of(word, period), rng.randint(-3000, 3000))}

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
