import dataclasses
import json
import math
import os
import re
import sys
from fractions import Fraction
from pathlib import Path

import cocotb
import numpy
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.closed_loop import ClosedLoop, read, write  # noqa: E402
from model.edge import LineParameters, wrap  # noqa: E402

# REGISTER MAP
CTRL, PHASE, STATUS, BAND, COARSE, FINE, KCAL_LOW, KCAL_HIGH, LOCKCNT = range(9)
ENABLE, RESTART, MANUAL, HOLD = 0x01, 0x02, 0x04, 0x08
STATE_WAIT, STATE_SEARCH, STATE_CHECK, STATE_ACQUIRE, STATE_TRACK, STATE_CALIBRATE, STATE_ERROR = range(1, 8)

OUTPUTS = ["reg_rdata", "band", "line_en", "m_coarse", "m_fine", "s_coarse", "s_fine", "r_coarse", "r_fine",
           "m_load", "ch_load", "cal", "locked", "lost", "cal_fail", "ck_en"]


def rtl_constant(kind, name):
    """A localparam of distal_ctrl, as the RTL holds it."""
    path = ROOT / "rtl" / "distal_ctrl.sv"
    found = re.search(rf"localparam\s+{kind}\s+{name}\s*=\s*([0-9.]+)\s*;", path.read_text())
    if not found:
        raise ValueError(f"no {name} in {path}")
    return float(found.group(1)) if kind == "real" else int(found.group(1))


# LOGIC FIGURES
# The band ratio and the top fine code are read from the RTL, so that each changes in one place.
SEARCH_WINDOW = (20, 59)
BAND_RATIO = rtl_constant("real", "BandRatio")
FINE_MAX = rtl_constant("int", "FineMax")
K_NOMINAL = [448, round(448 * BAND_RATIO)]   # 6.6 fixed point, band 0 at 7.0
COLD_LOCK_LIMIT = 1200                  # reference cycles
SLIP_LIMIT = 512
SLEW_RUN = 32                           # equal decisions in tracking after the first lock before a slew
WINDOW_STEPS = 3                        # tracking steps one way that leave the lock window
TRACK_DECISIONS = 4                     # equal decisions a tracking step
CHECK_INTERVAL = 256
FRESH_CYCLES = 4                        # code out to the first decision from it
HANDOVER_LIMIT = 1200                   # reference cycles from a release at the top of band 0 to lock in band 1
SLEW_RELOCK_LIMIT = 200                 # logic cycles from a 20% period step to locked
RELEASE_LOCK_LIMIT = 100                # logic cycles from a release 120 ps early to locked
CHANNEL_SETTLE = 80                     # logic cycles, past a block of P, its product and two mappings
MAPPING_CYCLES = 40                     # mapper load to load
# A change of period shows in the decisions after the synchroniser, and leaves the
# lock window after three tracking steps of four decisions each.
UNLOCK_ALLOWANCE = WINDOW_STEPS * TRACK_DECISIONS + 4   # logic cycles

# LINE FIGURES
# Each corner's line is fitted to its line and detector decks (tests/cases). The
# figures below, from the first loop's line bench at 400 MHz, serve only the cases
# that need a line of a given shape.
CORNERS = {
    "tt": {"coarse_ps": 73.5, "fine_ps": 10.6, "high_fraction": 0.63, "file": "line_tt_027C_1v80.json"},
    "ss": {"coarse_ps": 97.5, "fine_ps": 14.4, "high_fraction": 0.75, "file": "line_ss_125C_1v71.json"},
    "ff": {"coarse_ps": 56.3, "fine_ps": 7.0, "high_fraction": 0.54, "file": "line_ff_n40C_1v89.json"},
}
FREQUENCIES_MHZ = [200, 236, 300, 400]


def line(corner, period_ps, fitted=True, **changes):
    figures = CORNERS[corner]
    path = ROOT / "tests" / "cases" / figures["file"]
    if fitted and not changes:
        if not path.is_file():
            raise FileNotFoundError(f"no fitted line for {corner}: {path}")
        return LineParameters.from_json(path)
    settings = {"coarse_ps": figures["coarse_ps"], "fine_ps": figures["fine_ps"], "band_ratio": BAND_RATIO,
                "high_fraction": figures["high_fraction"], "period_ps": period_ps, "cal_steps": FINE_MAX}
    settings.update(changes)
    return LineParameters.ideal(**settings)


def k_code(k_steps):
    """K in 6.6 fixed point."""
    return round(k_steps * 64)


def bits(signal):
    text = str(signal.value)
    if any(bit not in "01" for bit in text):
        raise AssertionError(f"{signal._name} is {text}")
    return int(text, 2)


def tap(dut, prefix):
    return bits(getattr(dut, f"{prefix}_coarse")), bits(getattr(dut, f"{prefix}_fine"))


def state_of(dut):
    return bits(dut.ctrl.state)


async def sample(dut):
    """Outputs just after the next rising edge of ck_ctl, with every fine code inside the line."""
    await RisingEdge(dut.clk)
    await ReadOnly()
    for prefix in ("m", "s", "r"):
        fine = bits(getattr(dut, f"{prefix}_fine"))
        assert fine <= FINE_MAX, f"{prefix}_fine is {fine}, above {FINE_MAX}"
    return {
        "band": bits(dut.band),
        "master": tap(dut, "m"),
        "set": tap(dut, "s"),
        "reset": tap(dut, "r"),
        "m_load": bits(dut.m_load),
        "ch_load": bits(dut.ch_load),
        "cal": bits(dut.cal),
        "locked": bits(dut.locked),
        "lost": bits(dut.lost),
        "cal_fail": bits(dut.cal_fail),
        "ck_en": bits(dut.ck_en),
        "line_en": bits(dut.line_en),
        "state": state_of(dut),
    }


async def quiet_inputs(dut):
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.reg_en.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0


async def begin(dut, parameters, period_ps, seed=1, duty=0.5):
    """The loop closed around the model, after a reset of the logic."""
    await quiet_inputs(dut)
    loop = ClosedLoop(dut, parameters, period_ps, duty=duty, seed=seed)
    loop.start()
    await Timer(round(12 * period_ps), unit="ps")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)
    return loop


async def run_clock(dut, period_ps):
    """ck_ctl alone, a quarter of the reference, for cases without the line."""
    half = round(2 * period_ps)
    while True:
        dut.clk.value = 1
        await Timer(half, unit="ps")
        dut.clk.value = 0
        await Timer(half, unit="ps")


async def begin_open(dut, period_ps=2500):
    await quiet_inputs(dut)
    clock = cocotb.start_soon(run_clock(dut, period_ps))
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)
    return clock


async def preset(dut, coarse, fine, k_steps=None, band=0, k=None):
    k = k_code(k_steps) if k is None else k
    await write(dut, CTRL, MANUAL)
    await write(dut, BAND, band)
    await write(dut, COARSE, coarse)
    await write(dut, FINE, fine)
    await write(dut, KCAL_LOW, k & 0xFF)
    await write(dut, KCAL_HIGH, k >> 8)


async def read_k(dut):
    return (await read(dut, KCAL_LOW)) | (await read(dut, KCAL_HIGH)) << 8


def lock_codes(parameters, period_ps, band, early_ps=0.0, fine_least=0):
    """Latest master codes at most early_ps before the given delay, with a fine code of at least fine_least."""
    delay = parameters.offset_ps + parameters.taps_ps[band][:, None] + parameters.fine_ps[None, :FINE_MAX + 1]
    delay[delay > period_ps - early_ps] = -numpy.inf
    delay[:, :fine_least] = -numpy.inf
    coarse, fine = numpy.unravel_index(numpy.argmax(delay), delay.shape)
    return int(coarse), int(fine)


def expected_band(parameters, period_ps):
    """Band that the upward search accepts: the first with its change from early to late in the window."""
    for band in range(len(parameters.taps_ps)):
        delay = parameters.offset_ps + parameters.taps_ps[band]
        last_early = int(numpy.nonzero(delay <= period_ps)[0].max(initial=-1))
        if SEARCH_WINDOW[0] <= last_early < SEARCH_WINDOW[1]:
            return band
    return None


def fine_step(parameters):
    """Mean step over the codes in use, the step that the calibration measures K in."""
    return parameters.fine_ps[FINE_MAX] / FINE_MAX


def true_k(parameters, band):
    first, last = SEARCH_WINDOW
    coarse = (parameters.taps_ps[band, last] - parameters.taps_ps[band, first]) / (last - first)
    return coarse / fine_step(parameters)


async def wait_lock(dut, loop, limit_cycles):
    """Reference cycles from now to locked, or None."""
    start = loop.reference_cycles
    while loop.reference_cycles - start <= limit_cycles:
        now = await sample(dut)
        if now["locked"]:
            return loop.reference_cycles - start, now
    return None, now


async def hold_lock(dut, loop, cycles):
    """Every sample over the next cycles of ck_ctl, failing on a drop of lock or lost."""
    history = []
    for cycle in range(cycles):
        now = await sample(dut)
        assert now["locked"], f"lock dropped {cycle} cycles on"
        assert not now["lost"], f"lost set {cycle} cycles on"
        history.append(now)
    return history


def period_sums(dut):
    """P as the logic keeps it, the sums of n and F over the last block."""
    return bits(dut.ctrl.coarse_held), bits(dut.ctrl.fine_held)


def delay_error(loop, codes):
    """Master delay less one period, in ps, unwrapped, so a lock at 2T shows as about T."""
    band, (coarse, fine) = codes["band"], codes["master"]
    return loop.model.parameters.delay_ps(band, coarse, fine) - loop.model.period_ps


class LockTrace:
    """The states passed, the first fall of locked and the rise after it, sample by sample."""

    def __init__(self):
        self.states, self.fell, self.rose = [], None, None

    def add(self, cycle, now):
        if not self.states or self.states[-1] != now["state"]:
            self.states.append(now["state"])
        if self.fell is None and not now["locked"]:
            self.fell = cycle
        if self.fell is not None and self.rose is None and now["locked"]:
            self.rose = cycle

    def settled(self, cycle):
        """32 cycles or more since locked rose again."""
        return self.rose is not None and cycle >= self.rose + 32


async def holds_one_period(dut, loop, parameters):
    """Lock held for 40 cycles with the master within two fine steps of one period, then the loop stopped."""
    history = await hold_lock(dut, loop, 40)
    errors = [delay_error(loop, item) for item in history]
    assert max(abs(error) for error in errors) <= 2 * fine_step(parameters), \
        f"master {min(errors):.0f} to {max(errors):.0f} ps from one period"
    loop.kill()


# RESET
@cocotb.test()
async def reset_outputs(dut):
    """Every output bit is 0 or 1 during and after reset.

    This case runs first, so the logic starts from the simulator's unknown state.
    """
    await quiet_inputs(dut)
    cocotb.start_soon(run_clock(dut, 2500))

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


# COLD START
async def cold_start(dut, corner, mhz):
    period_ps = 1e6 / mhz
    parameters = line(corner, period_ps)
    band = expected_band(parameters, period_ps)
    loop = await begin(dut, parameters, period_ps)
    await write(dut, CTRL, ENABLE)

    cycles, now = await wait_lock(dut, loop, COLD_LOCK_LIMIT)
    dut._log.info("%s at %d MHz (%s): locked after %s reference cycles at band %d, codes %s",
                  corner, mhz, parameters.source, cycles, now["band"], now["master"])
    assert cycles is not None, f"no lock within {COLD_LOCK_LIMIT} reference cycles"
    assert now["band"] == band, f"locked in band {now['band']}, not {band}"
    assert not now["cal_fail"], "calibration failed"

    history = await hold_lock(dut, loop, 64)
    errors = [delay_error(loop, item) for item in history]
    step = fine_step(parameters)
    assert max(abs(error) for error in errors) <= 2 * step, \
        f"master {min(errors):.0f} to {max(errors):.0f} ps from one period"

    k = await read_k(dut) / 64
    expected = true_k(parameters, band)
    dut._log.info("calibrated K %.3f, line %.3f", k, expected)
    assert abs(k - expected) <= 0.05 * expected, f"K {k:.3f} against {expected:.3f}"
    loop.kill()


def cold_start_case(corner, mhz):
    async def case(dut):
        await cold_start(dut, corner, mhz)
    case.__doc__ = f"Cold start at {mhz} MHz on the {corner} line: lock at T in the right band."
    return cocotb.test(name=f"cold_start_{corner}_{mhz}")(case)


for _corner in CORNERS:
    for _mhz in FREQUENCIES_MHZ:
        globals()[f"cold_start_{_corner}_{_mhz}"] = cold_start_case(_corner, _mhz)


# SEARCH FAILURE
@cocotb.test()
async def search_fails(dut):
    """A period that neither band takes by n = 59: the search tries band 0, then band 1, and stops in ERROR."""
    period_ps = 10000.0
    parameters = line("tt", period_ps, fitted=False)
    assert expected_band(parameters, period_ps) is None, "the case's line takes the period"
    loop = await begin(dut, parameters, period_ps)
    await write(dut, CTRL, ENABLE)

    searched, now = [], None
    for _ in range(600):
        now = await sample(dut)
        if now["state"] == STATE_SEARCH and now["band"] not in searched:
            searched.append(now["band"])
        if now["state"] == STATE_ERROR:
            break
    dut._log.info("bands searched %s, state %d, lost %d, codes %s band %d", searched, now["state"], now["lost"],
                  now["master"], now["band"])
    assert now["state"] == STATE_ERROR, f"state {now['state']} after 600 cycles, not ERROR"
    assert searched == [0, 1], f"bands searched {searched}"
    assert now["lost"] and not now["locked"], "lost not set, or locked"
    held = now["master"]
    await ClockCycles(dut.clk, 8)
    assert await read(dut, STATUS) == (STATE_ERROR << 4) | 0x02
    assert await read(dut, BAND) == 1
    k = await read_k(dut)
    assert k == K_NOMINAL[1], f"K {k / 64:.3f} in band 1, not {K_NOMINAL[1] / 64:.3f}"
    assert tap(dut, "m") == held, "codes moved in ERROR"
    loop.kill()


# HARMONIC CHECK
async def harmonic(dut, high_fraction, harmonic_number):
    """Preset at T or at 2T with the master's high time at high_fraction of T, then release."""
    period_ps = 2500.0
    parameters = line("tt", period_ps, high_fraction=high_fraction)
    k = true_k(parameters, 0)
    band = 0 if harmonic_number == 1 else 1
    coarse, fine = lock_codes(parameters, harmonic_number * period_ps, band, early_ps=60)
    k_band = k if band == 0 else k * BAND_RATIO
    loop = await begin(dut, parameters, period_ps)
    await preset(dut, coarse, fine, k_band, band=band)
    await write(dut, LOCKCNT, 4)
    await write(dut, CTRL, ENABLE)

    lost_seen, searched = False, False
    start = loop.reference_cycles
    while loop.reference_cycles - start <= COLD_LOCK_LIMIT + 200:
        now = await sample(dut)
        lost_seen |= bool(now["lost"])
        searched |= now["state"] == STATE_SEARCH
        if now["locked"] and now["state"] == STATE_TRACK:
            break
    dut._log.info("H %.2f T, preset at %dT (%d, %d) band %d: locked %d at %s band %d, lost %d, searched %d",
                  high_fraction, harmonic_number, coarse, fine, band, now["locked"], now["master"], now["band"],
                  lost_seen, searched)
    assert now["locked"], "no lock"
    if harmonic_number == 1:
        assert not lost_seen and not searched, "a lock at T was taken for 2T"
    else:
        assert lost_seen and searched, "a lock at 2T passed the check"
        await write(dut, STATUS, 0x02)
    await holds_one_period(dut, loop, parameters)


def harmonic_case(high_fraction, harmonic_number):
    async def case(dut):
        await harmonic(dut, high_fraction, harmonic_number)
    name = f"harmonic_h{round(100 * high_fraction)}_{'t' if harmonic_number == 1 else '2t'}"
    case.__doc__ = f"High time {high_fraction} T, lock preset at {harmonic_number}T."
    return cocotb.test(name=name)(case)


for _high in (0.25, 0.85):
    for _harmonic in (1, 2):
        globals()[f"harmonic_h{round(100 * _high)}_{_harmonic}"] = harmonic_case(_high, _harmonic)


# HARMONIC CHECK AT SS
async def harmonic_ss(dut, mhz, fine_base_ps=None):
    """Preset at 2T in band 1 on the ss fit, 60 ps early, then release.

    fine_base_ps stretches the fine line's delay at code 0 (and the replica path with it).
    """
    period_ps = 1e6 / mhz
    parameters = line("ss", period_ps)
    if fine_base_ps is not None:
        parameters = dataclasses.replace(parameters, fine_base_ps=fine_base_ps,
                                         replica_ps=parameters.replica_ps + fine_base_ps - parameters.fine_base_ps)
    coarse, fine = lock_codes(parameters, 2 * period_ps, 1, early_ps=60)
    loop = await begin(dut, parameters, period_ps)
    await preset(dut, coarse, fine, true_k(parameters, 1), band=1)
    await write(dut, LOCKCNT, 4)
    await write(dut, CTRL, ENABLE)

    lost_seen, searched, at_2t = False, False, 0
    start = loop.reference_cycles
    while loop.reference_cycles - start <= COLD_LOCK_LIMIT + 200:
        now = await sample(dut)
        lost_seen |= bool(now["lost"])
        searched |= now["state"] == STATE_SEARCH
        if now["locked"] and abs(delay_error(loop, now)) > period_ps / 2:
            at_2t += 1
        if now["locked"] and searched:
            break
    dut._log.info("ss at %d MHz, preset at 2T (%d, %d) band 1: locked %d at %s band %d after %d reference cycles, "
                  "lost %d, searched %d, %d locked cycles at 2T", mhz, coarse, fine, now["locked"], now["master"],
                  now["band"], loop.reference_cycles - start, lost_seen, searched, at_2t)
    assert not at_2t, f"locked at 2T for {at_2t} cycles"
    assert lost_seen and searched and now["locked"], "a lock at 2T passed the check, or no lock after it"
    await write(dut, STATUS, 0x02)
    await holds_one_period(dut, loop, parameters)


def harmonic_ss_case(mhz):
    async def case(dut):
        await harmonic_ss(dut, mhz)
    case.__doc__ = f"Lock preset at 2T in band 1 on the ss fit at {mhz} MHz: the check sets lost and the loop locks at T."
    return cocotb.test(name=f"harmonic_ss_{mhz}_2t")(case)


for _mhz in (385, 390, 395, 400):
    globals()[f"harmonic_ss_{_mhz}_2t"] = harmonic_ss_case(_mhz)


@cocotb.test()
async def harmonic_ss_400_2t_long_line(dut):
    """The 2T preset at 400 MHz on the ss fit with the fine line at 4.2 ns at code 0, as the 32-cell line was.

    A probe judged on its first fresh decision passed this lock at 2T from a base of 4.1 ns.
    """
    await harmonic_ss(dut, 400, fine_base_ps=4200.0)


@cocotb.test()
async def harmonic_halved_ss(dut):
    """Locked at 200 MHz on the ss fit, then the period halves: the loop sits at 2T, the periodic check sets lost,
    and the loop locks again at T."""
    period_ps = 5000.0
    parameters = line("ss", period_ps)
    loop = await begin(dut, parameters, period_ps)
    await write(dut, CTRL, ENABLE)
    cycles, now = await wait_lock(dut, loop, COLD_LOCK_LIMIT)
    assert cycles is not None, "no lock before the change"
    await hold_lock(dut, loop, 16)

    loop.set_period(period_ps / 2)
    lost_cycle, relock_cycle, at_2t = None, None, 0
    for cycle in range(2 * CHECK_INTERVAL + COLD_LOCK_LIMIT):
        now = await sample(dut)
        if now["lost"] and lost_cycle is None:
            lost_cycle = cycle
            await write(dut, STATUS, 0x02)
        if now["locked"] and abs(delay_error(loop, now)) > loop.period_ps / 2:
            at_2t += 1
        if lost_cycle is not None and now["locked"] and now["state"] == STATE_TRACK:
            relock_cycle = cycle
            break
    dut._log.info("period halved to 400 MHz: lost after %s logic cycles, %d locked cycles at 2T, locked again after "
                  "%s, master %s band %d", lost_cycle, at_2t, relock_cycle, now["master"], now["band"])
    assert lost_cycle is not None and lost_cycle <= CHECK_INTERVAL + 40, f"lost after {lost_cycle} logic cycles"
    assert relock_cycle is not None, "no lock at T after the check"
    await holds_one_period(dut, loop, parameters)


# PRESET RELEASE
async def release_tt(dut, word=None, early_ps=120, lock_count=4, fine_least=0, fitted=True, **changes):
    """Locked at tt and 400 MHz from a preset, in the way the loop bench starts."""
    period_ps = 2500.0
    parameters = line("tt", period_ps, fitted=fitted, **changes)
    k = true_k(parameters, 0)
    coarse, fine = lock_codes(parameters, period_ps, 0, early_ps=early_ps, fine_least=fine_least)
    loop = await begin(dut, parameters, period_ps)
    await preset(dut, coarse, fine, k)
    await write(dut, LOCKCNT, lock_count)
    if word is not None:
        await write(dut, PHASE, word)
    await write(dut, CTRL, ENABLE)
    cycles, now = await wait_lock(dut, loop, 4 * RELEASE_LOCK_LIMIT + 200)
    assert cycles is not None, "no lock after release"
    return loop, parameters, (coarse, fine), k


@cocotb.test()
async def preset_release(dut):
    """Manual preset 120 ps early at 400 MHz, release, lock with LOCKCNT of 4."""
    period_ps = 2500.0
    parameters = line("tt", period_ps)
    k = true_k(parameters, 0)
    coarse, fine = lock_codes(parameters, period_ps, 0, early_ps=120)
    loop = await begin(dut, parameters, period_ps)
    await preset(dut, coarse, fine, k)
    await write(dut, LOCKCNT, 4)
    await write(dut, CTRL, ENABLE)
    step_ps = fine_step(parameters)

    lock_cycle, moves, previous, errors, states = None, [], (coarse, fine), [], set()
    for cycle in range(200):
        now = await sample(dut)
        states.add(now["state"])
        if now["state"] in (STATE_ACQUIRE, STATE_TRACK) and now["master"] != previous:
            moves.append((cycle, parameters.delay_ps(0, *now["master"]) - parameters.delay_ps(0, *previous)))
        if now["state"] in (STATE_ACQUIRE, STATE_TRACK):
            previous = now["master"]
        if now["locked"] and lock_cycle is None:
            lock_cycle = cycle
        if lock_cycle is not None:
            assert now["locked"], f"lock dropped at cycle {cycle}"
            errors.append(delay_error(loop, now))
        assert not now["lost"], f"lost set at cycle {cycle}"
    dut._log.info("locked after %s cycles, states %s, moves %s", lock_cycle, sorted(states), moves[:12])

    # steps of 4 on fresh decisions until the first reversal, then single steps
    # after four equal decisions
    large = [index for index, (_, change) in enumerate(moves) if abs(change) > 2 * step_ps]
    assert large == list(range(len(large))) and len(large) >= 2, "acquisition steps"
    for (was, _), (now_cycle, change) in zip(moves, moves[1:]):
        if abs(change) > 2 * step_ps:
            assert now_cycle - was == FRESH_CYCLES, f"acquisition step {now_cycle - was} cycles after the last"
        else:
            assert now_cycle - was >= 4, f"tracking step {now_cycle - was} cycles after the last"
    assert STATE_SEARCH not in states and STATE_CALIBRATE not in states, "release ran a search or a calibration"
    assert lock_cycle is not None and lock_cycle <= RELEASE_LOCK_LIMIT, f"locked after {lock_cycle} cycles"
    assert max(errors) - min(errors) <= 1.5 * step_ps, "master moves over more than a step once locked"
    assert abs(sum(errors) / len(errors)) <= step_ps, f"mean error {sum(errors) / len(errors):.1f} ps"
    loop.kill()


# LINE ENABLES
@cocotb.test()
async def word_124_to_0(dut):
    """Enables cover every tap that a holding register may still hold, through a write of 124 then 0.

    The ideal tt line with a fine step of 14 ps puts the master at tap 31 with a
    fine code of about 16 and the reset path of word 124 at tap 33, so group 4
    serves the reset register alone.
    """
    loop, parameters, start, k = await release_tt(dut, early_ps=100, fine_least=5, fitted=False, fine_ps=14.0)
    await write(dut, PHASE, 124)

    def group_covered(line_en, tap_code):
        return all((line_en >> group) & 1 for group in range(tap_code // 8 + 1))

    held = None
    top_reset, misses, loads = 0, [], 0
    for cycle in range(700):
        if cycle == 300:
            await write(dut, PHASE, 0)
        now = await sample(dut)
        if held is None:
            held = {"set": now["set"][0], "reset": now["reset"][0], "master": now["master"][0]}
        possible = [*held.values(), now["set"][0], now["reset"][0], now["master"][0]]
        for code in possible:
            if not group_covered(now["line_en"], code):
                misses.append((cycle, code, now["line_en"]))
        # the registers may take the new codes at any path edge in a cycle with their load high
        if now["ch_load"]:
            held |= {"set": now["set"][0], "reset": now["reset"][0]}
            loads += 1
        if now["m_load"]:
            held["master"] = now["master"][0]
        top_reset = max(top_reset, now["reset"][0])
        assert now["locked"] and not now["lost"], f"lock lost at cycle {cycle}"

    dut._log.info("master %s, highest reset tap %d, %d loads, misses %s", now["master"], top_reset, loads,
                  misses[:5])
    assert top_reset >= 33 > now["master"][0] + 1, "the case does not hold the reset path above the master"
    assert loads >= 6, f"{loads} loads"
    assert not misses, f"{len(misses)} cycles with a held tap stopped, first {misses[0]}"
    assert now["set"] == (0, 0), "word 0 not reached"
    loop.kill()


# PERIODIC HARMONIC CHECK
@cocotb.test()
async def periodic_check(dut):
    """Channel codes, P and lost stay unchanged through a periodic harmonic check."""
    loop, parameters, start, k = await release_tt(dut, word=64)
    history = await hold_lock(dut, loop, 200)

    probes, before = 0, None
    for cycle in range(2 * CHECK_INTERVAL + 40):
        now = await sample(dut)
        if now["state"] == STATE_CHECK:
            if before is None:
                before = {"set": history[-1]["set"], "reset": history[-1]["reset"],
                          "period": period_sums(dut), "master": history[-1]["master"]}
                probes += 1
            assert now["set"] == before["set"] and now["reset"] == before["reset"], \
                f"channel codes moved during the check at cycle {cycle}"
            assert period_sums(dut) == before["period"], "P moved during the check"
            assert not now["ch_load"], "ch_load during the check"
        elif before is not None:
            assert now["master"] == before["master"] or now["state"] == STATE_TRACK, "master not restored"
            assert abs(delay_error(loop, now)) <= 2 * fine_step(parameters), "master not back at lock"
            before = None
        assert now["locked"] and not now["lost"], f"lock or lost changed at cycle {cycle}"
        history.append(now)
    dut._log.info("%d periodic checks passed", probes)
    assert probes >= 2, f"{probes} periodic checks in {2 * CHECK_INTERVAL + 40} cycles"
    loop.kill()


# CALIBRATION FAILURE
@cocotb.test()
async def calibration_fails(dut):
    """A fine span shorter than a coarse step: cal_fail set and the band's nominal K kept."""
    period_ps = 2500.0
    parameters = line("tt", period_ps, fine_ps=2.0)
    loop = await begin(dut, parameters, period_ps)
    await write(dut, CTRL, ENABLE)

    calibrated, failed = False, False
    for _ in range(500):
        now = await sample(dut)
        calibrated |= now["state"] == STATE_CALIBRATE
        if calibrated and now["state"] != STATE_CALIBRATE:
            break
    await ClockCycles(dut.clk, 4)
    failed = bits(dut.cal_fail)
    k = await read_k(dut)
    status = await read(dut, STATUS)
    dut._log.info("calibration ran %d, cal_fail %d, K %.3f, STATUS %#04x", calibrated, failed, k / 64, status)
    assert calibrated, "no calibration"
    assert failed and status & 0x04, "cal_fail not set"
    assert k == K_NOMINAL[now["band"]], f"K {k / 64:.3f} is not the band's nominal value"
    loop.kill()


# CALIBRATION RETRY
async def calibration_retry_on(dut, band, coarse_ps, period_ps, tap, stop, moves):
    """Cold start on an ideal line whose lock sits more than FINE_MAX steps above the tap that the start move
    reaches: one retry a cell higher, then K within 5% and no cal_fail."""
    parameters = line("tt", period_ps, fitted=False, coarse_ps=coarse_ps, fine_ps=10.0, high_fraction=0.6)
    assert expected_band(parameters, period_ps) == band, f"the case's line does not take the period in band {band}"

    # Acquisition from the search's tap at fine 0 stops at the first multiple of 4 past the lock.
    lock = (period_ps - parameters.delay_ps(band, tap, 0)) / fine_step(parameters)
    moved = (period_ps - parameters.delay_ps(band, tap - moves, 0)) / fine_step(parameters)
    assert stop - 4 < lock < stop and moved > FINE_MAX + 0.5, \
        f"lock {lock:.2f} and {moved:.2f} steps above the two taps"

    loop = await begin(dut, parameters, period_ps)
    await write(dut, CTRL, ENABLE)

    retries, calibrated = 0, False
    cycles, now = None, None
    start = loop.reference_cycles
    while loop.reference_cycles - start <= COLD_LOCK_LIMIT:
        now = await sample(dut)
        calibrated |= now["state"] == STATE_CALIBRATE
        retries += bits(dut.ctrl.cal_retry)
        if now["locked"]:
            cycles = loop.reference_cycles - start
            break
    k = await read_k(dut) / 64
    expected = true_k(parameters, band)
    dut._log.info("locked after %s reference cycles at %s band %d, %d retries, cal_fail %d, K %.3f against %.3f",
                  cycles, now["master"], now["band"], retries, now["cal_fail"], k, expected)
    assert calibrated and retries == 1, f"{retries} retries of the search for F1"
    assert cycles is not None and now["band"] == band, f"no lock in band {band}"
    assert not now["cal_fail"], "calibration failed"
    assert abs(k - expected) <= 0.05 * expected, f"K {k:.3f} against {expected:.3f}"
    loop.kill()


@cocotb.test()
async def calibration_retry(dut):
    """A band-1 cell of 17 fine steps, above round(K) + 1 of the nominal 14.7, and a lock 3.5 steps above tap 29.

    Acquisition ends at fine 4, the master moves down a cell before the search for F1, which leaves F1 above the
    top of the range, so it moves back up a cell and searches again.
    """
    await calibration_retry_on(dut, band=1, coarse_ps=81.0, period_ps=4968.0, tap=29, stop=4, moves=1)


@cocotb.test()
async def calibration_retry_band0(dut):
    """A band-0 cell of 7.2 fine steps and a lock 6.5 steps above tap 40.

    Acquisition ends at fine 8, the master moves down two cells before the search for F1, which leaves F1 above
    the top of the range, so it moves back up a cell and searches again.
    """
    await calibration_retry_on(dut, band=0, coarse_ps=72.0, period_ps=2945.0, tap=40, stop=8, moves=2)


# PERIOD STEP
async def period_step(dut, factor, cold, period_ps=2500.0):
    parameters = line("tt", period_ps)
    if cold:
        loop = await begin(dut, parameters, period_ps)
        await write(dut, CTRL, ENABLE)
        cycles, now = await wait_lock(dut, loop, COLD_LOCK_LIMIT)
        assert cycles is not None, "no lock before the step"
    else:
        loop, parameters, start, k = await release_tt(dut, early_ps=0, fine_least=FINE_MAX - 7)
    await hold_lock(dut, loop, 16)
    k = await read_k(dut) / 64

    loop.set_period(period_ps * factor)
    step_ps = fine_step(parameters)
    previous, coarse_moves, settled, last_out, tail, unlocked = None, 0, None, None, [], []
    coarse = None
    for cycle in range(400):
        now = await sample(dut)
        assert not now["lost"], f"lost set {cycle} cycles after the step"
        # a slew moves the master in acquisition, so sizes are checked between tracking samples
        if now["state"] == STATE_TRACK and previous is not None and now["master"] != previous:
            change = parameters.delay_ps(now["band"], *now["master"]) - parameters.delay_ps(now["band"], *previous)
            assert abs(change) <= 1.5 * step_ps, f"{previous} to {now['master']} moves {change:.1f} ps"
        previous = now["master"] if now["state"] == STATE_TRACK else None

        # carries of tracking and of a slew
        if now["state"] in (STATE_TRACK, STATE_ACQUIRE):
            coarse_moves += coarse is not None and now["master"][0] != coarse
            coarse = now["master"][0]
        if now["state"] == STATE_CHECK:
            continue   # a periodic probe moves the master away on purpose
        error = abs(delay_error(loop, now))
        if settled is None and error <= step_ps:
            settled = cycle
        if error > step_ps:
            last_out = cycle
        if not now["locked"]:
            unlocked.append(cycle)
        if cycle >= 300:
            tail.append(error)
    dut._log.info("period x %.3f: within a step after %s cycles, last outside at %s, %d coarse moves, K %.3f, "
                  "locked low for %d cycles (%s to %s)", factor, settled, last_out, coarse_moves, k, len(unlocked),
                  unlocked[0] if unlocked else None, unlocked[-1] if unlocked else None)
    assert settled is not None and settled <= 200, f"resettled after {settled} cycles"
    assert coarse_moves >= 1, "no coarse boundary crossed"
    assert max(tail) <= 1.5 * step_ps, f"tail error up to {max(tail):.1f} ps"
    assert now["locked"], "not locked after the step"
    loop.kill()


@cocotb.test()
async def period_step_longer(dut):
    """A 5% longer period while locked from a preset near the top of the fine range, through a carry up."""
    await period_step(dut, 1.05, cold=False)


@cocotb.test()
async def period_step_shorter(dut):
    """A 5% shorter period while locked after a cold start at 300 MHz, through a carry down.

    The calibration leaves a band-0 lock on the tt line at fine 12 or more, more than the 11.7 steps of a 5% step
    at 400 MHz. At 300 MHz the slew after 32 equal decisions makes the carry.
    """
    await period_step(dut, 1 / 1.05, cold=True, period_ps=1e6 / 300)


# REFERENCE STOP
@cocotb.test()
async def reference_stop(dut):
    """The reference and ck_ctl stop for 2 us and come back: the loop holds lock without lost."""
    loop, parameters, start, k = await release_tt(dut)
    await hold_lock(dut, loop, 20)
    before = await sample(dut)
    loop.stop()
    await Timer(2, unit="us")
    loop.resume()
    lost_seen, dropped, last = False, False, None
    for cycle in range(300):
        last = await sample(dut)
        lost_seen |= bool(last["lost"])
        dropped |= not last["locked"]
    dut._log.info("before the stop %s, after %s, lost %d, lock dropped %d", before["master"], last["master"],
                  lost_seen, dropped)
    assert not lost_seen and not dropped, "the stop cost the lock"
    assert abs(delay_error(loop, last)) <= 2 * fine_step(parameters), "master away from one period"
    loop.kill()


# RESTART
@cocotb.test()
async def restart(dut):
    """A restart while locked runs the cold sequence again and locks at T."""
    loop, parameters, start, k = await release_tt(dut)
    await hold_lock(dut, loop, 8)
    await write(dut, CTRL, ENABLE | RESTART)
    states = []
    cycles, now = None, None
    begin_cycles = loop.reference_cycles
    while loop.reference_cycles - begin_cycles <= COLD_LOCK_LIMIT + 100:
        now = await sample(dut)
        if not states or states[-1] != now["state"]:
            states.append(now["state"])
        if now["locked"] and len(states) > 2:
            cycles = loop.reference_cycles - begin_cycles
            break
    dut._log.info("restart: states %s, locked after %s reference cycles at %s", states, cycles, now["master"])
    assert states[:2] == [STATE_WAIT, STATE_SEARCH] or states[1:3] == [STATE_WAIT, STATE_SEARCH], \
        f"states {states}"
    assert STATE_CALIBRATE in states, "no calibration after the restart"
    assert cycles is not None and cycles <= COLD_LOCK_LIMIT, f"locked after {cycles} reference cycles"
    assert abs(delay_error(loop, now)) <= 2 * fine_step(parameters)
    loop.kill()


# LOCK LOSS
@cocotb.test()
async def lock_loss(dut):
    """A detector stuck at late while locked: unlocked within three tracking steps, a slew after 32 decisions,
    lost after 512, then ERROR under hold.

    The slew that follows the first 32 moves the master a code a cycle, which on the fitted lines leaves
    the coarse window before 512 decisions. A line of 15 fine steps a cell locked near the window's top
    keeps it inside, so the slip rule is what sets lost.
    """
    period_ps = 8800.0
    parameters = line("tt", period_ps, fitted=False, coarse_ps=150.0, fine_ps=10.0)
    coarse, fine = lock_codes(parameters, period_ps, 0, early_ps=60)
    loop = await begin(dut, parameters, period_ps)
    await preset(dut, coarse, fine, true_k(parameters, 0))
    await write(dut, LOCKCNT, 4)
    await write(dut, CTRL, ENABLE | HOLD)
    cycles, now = await wait_lock(dut, loop, 800)
    assert cycles is not None, "no lock after release"
    await ClockCycles(dut.clk, 8)
    assert await read(dut, STATUS) == (STATE_TRACK << 4) | 0x01

    loop.kill()
    clock = cocotb.start_soon(run_clock(dut, period_ps))
    await FallingEdge(dut.clk)
    # Late decisions just before the stuck detector, the two in the synchroniser
    # included, already count toward the run.
    ctrl = dut.ctrl
    if bits(ctrl.early_meta):
        prior = 0
    elif bits(ctrl.decision):
        prior = 1
    elif bits(ctrl.last_decision):
        prior = 2
    else:
        prior = (bits(ctrl.run_length) & 0x1FF) + 2
    dut.early.value = 0
    unlock_cycle, slew_cycle, lost_cycle, probe_cycles = None, None, None, 0
    for cycle in range(700):
        now = await sample(dut)
        if slew_cycle is None:
            probe_cycles += now["state"] == STATE_CHECK
            if not now["locked"] and unlock_cycle is None:
                unlock_cycle = cycle
            if now["state"] == STATE_ACQUIRE:
                slew_cycle = cycle
        if now["lost"]:
            lost_cycle = cycle
            break
    dut._log.info("stuck detector: unlocked after %s cycles, slew after %s, lost after %s, %d probe cycles, "
                  "%d late decisions before it, master %s", unlock_cycle, slew_cycle, lost_cycle, probe_cycles, prior,
                  now["master"])
    assert unlock_cycle is not None and unlock_cycle - probe_cycles <= WINDOW_STEPS * TRACK_DECISIONS + 2, \
        f"unlocked after {unlock_cycle} cycles"
    assert slew_cycle is not None and 0 <= slew_cycle - probe_cycles - (SLEW_RUN - prior) <= 8, \
        f"slew after {slew_cycle} cycles"
    assert lost_cycle is not None and 0 <= lost_cycle - probe_cycles - (SLIP_LIMIT - prior) <= 8, \
        f"lost after {lost_cycle} cycles"
    assert now["master"][0] >= 16, "the slew left the coarse window, so the slip rule was not what set lost"
    held = now["master"]
    await ClockCycles(dut.clk, 8)
    assert await read(dut, STATUS) == (STATE_ERROR << 4) | 0x02
    assert tap(dut, "m") == held, "codes moved in ERROR"
    clock.kill()


# CLOCK ENABLE
@cocotb.test()
async def clock_enable(dut):
    """ck_en is low through reset, the band search, calibration and acquisition, rises at the channel's first
    load of codes mapped from a P of tracking, ahead of locked, never while the channel holds the reset codes,
    and falls on a disable."""
    period_ps = 2500.0
    parameters = line("tt", period_ps)
    await quiet_inputs(dut)
    loop = ClosedLoop(dut, parameters, period_ps)
    loop.start()
    await Timer(round(6 * period_ps), unit="ps")
    await ReadOnly()
    assert bits(dut.ck_en) == 0, "ck_en high in reset"
    await Timer(round(6 * period_ps), unit="ps")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)
    await write(dut, PHASE, 64)
    await write(dut, CTRL, ENABLE)

    # The mapper publishes in its load cycle, ch_load follows two cycles later,
    # and ck_en rises as ch_load falls.
    history, tracked_map, lock_cycle = [], None, None
    for cycle in range(COLD_LOCK_LIMIT // 4 + 200):
        now = await sample(dut)
        if tracked_map is None and bits(dut.ctrl.map_ready) and bits(dut.ctrl.map_tracked):
            tracked_map = cycle
        history.append(now)
        if now["locked"] and lock_cycle is None:
            lock_cycle = cycle
        if lock_cycle is not None and cycle >= lock_cycle + 64:
            break
    assert lock_cycle is not None and tracked_map is not None, "no lock, or no application from a tracked P"

    rise = next(index for index, item in enumerate(history) if item["ck_en"])
    track_entry = next(index for index, item in enumerate(history) if item["state"] == STATE_TRACK)
    states_before = {item["state"] for item in history[:rise]}
    changed = (history[tracked_map + 1]["set"], history[tracked_map + 1]["reset"]) != \
              (history[tracked_map]["set"], history[tracked_map]["reset"])
    dut._log.info("tracking from cycle %d, first tracked application at %d (codes changed %d), ck_en at %d, "
                  "locked at %d, set %s reset %s", track_entry, tracked_map, changed, rise, lock_cycle,
                  history[rise]["set"], history[rise]["reset"])
    assert {STATE_SEARCH, STATE_CHECK, STATE_ACQUIRE, STATE_CALIBRATE} <= states_before, \
        f"states before ck_en {sorted(states_before)}"
    assert rise > track_entry, "ck_en high before tracking"
    if changed:
        assert rise == tracked_map + 3 and history[rise - 1]["ch_load"], f"ck_en at cycle {rise}, not as ch_load falls"
    else:
        assert rise == tracked_map + 1, f"ck_en at cycle {rise} after an application that changed no code"
    assert rise <= lock_cycle, "locked before ck_en"
    assert all(item["ck_en"] for item in history[rise:]), "ck_en fell while enabled"
    reset_codes = [index for index, item in enumerate(history)
                   if item["ck_en"] and item["set"] == (0, 0) and item["reset"] == (0, 0)]
    assert not reset_codes, f"ck_en high on the reset codes at cycles {reset_codes[:5]}"

    # a disable clears it, and so does a reset
    await write(dut, CTRL, 0)
    off = [(await sample(dut))["ck_en"] for _ in range(20)]
    assert off[2:] == [0] * 18, f"ck_en after the disable {off}"
    await write(dut, CTRL, ENABLE)
    on = [(await sample(dut))["ck_en"] for _ in range(100)]
    assert not any(on), "ck_en high again before a new lock"
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    assert bits(dut.ck_en) == 0, "ck_en high in reset"
    loop.kill()


# MASTER HANDSHAKE
@cocotb.test()
async def master_handshake(dut):
    """Through a cold start the master code moves only after m_load has been low a whole cycle, m_load rises
    only on a code held a whole cycle, every code is loaded, and fresh decisions come from a loaded code."""
    period_ps = 1e6 / 236
    parameters = line("ss", period_ps)
    loop = await begin(dut, parameters, period_ps)
    await write(dut, CTRL, ENABLE)

    history, lock_cycle = [], None
    for cycle in range(600):
        now = await sample(dut)
        now["held"] = (loop.model.held_coarse, loop.model.held_fine)
        now["fresh"] = bits(dut.ctrl.fresh)
        history.append(now)
        if now["locked"] and lock_cycle is None:
            lock_cycle = cycle
        if lock_cycle is not None and cycle >= lock_cycle + 64:
            break
    assert lock_cycle is not None, "no lock"

    changes, loads, stale, early_change, early_load, unloaded = 0, 0, [], [], [], []
    pending = None
    for index in range(2, len(history)):
        was, now = history[index - 1], history[index]
        if now["master"] != was["master"]:
            changes += 1
            # m_load is low in the cycle before the edge and in the cycle after it
            if was["m_load"] or now["m_load"]:
                early_change.append(index)
            if pending is not None:
                unloaded.append(pending)
            pending = index
        if now["m_load"] and not was["m_load"]:
            loads += 1
            if now["master"] != was["master"]:
                early_load.append(index)
            pending = None
        if now["fresh"] and any(item["held"] != item["master"] for item in history[index - 1:index + 1]):
            stale.append(index)
    dut._log.info("%d code changes, %d loads, lock at cycle %d", changes, loads, lock_cycle)
    assert not early_change, f"code changed with m_load high near cycles {early_change[:5]}"
    assert not early_load, f"m_load rose on a code not held a whole cycle at cycles {early_load[:5]}"
    assert not unloaded, f"codes out at cycles {unloaded[:5]} were never loaded"
    assert not stale, f"fresh decisions from an unloaded code at cycles {stale[:5]}"
    assert changes >= 20 and loads >= 20, "too few code changes to check"
    # the last code out is loaded unless it went out too late for its load
    last_change = max(index for index in range(1, len(history))
                      if history[index]["master"] != history[index - 1]["master"])
    assert history[-1]["held"] == history[-1]["master"] or len(history) - last_change <= FRESH_CYCLES, \
        f"the last code {history[-1]['master']} was not loaded"
    loop.kill()


# CHANNEL AT LOCK
def channel_errors(parameters, now, word, period_ps):
    """Set path less word/256 of the period, and reset path less set path less half a period, both wrapped, in ps."""
    def path_ps(codes):
        return parameters.taps_ps[now["band"], codes[0]] + parameters.fine_ps[codes[1]]

    shift_error = wrap(path_ps(now["set"]) - word / 256 * period_ps, period_ps)
    half_error = wrap(path_ps(now["reset"]) - path_ps(now["set"]) - period_ps / 2, period_ps)
    return shift_error, half_error


async def channel_at_lock(dut, corner, mhz, word):
    period_ps = 1e6 / mhz
    parameters = line(corner, period_ps)
    loop = await begin(dut, parameters, period_ps)
    await write(dut, PHASE, word)
    await write(dut, CTRL, ENABLE)
    cycles, now = await wait_lock(dut, loop, COLD_LOCK_LIMIT)
    assert cycles is not None, f"no lock within {COLD_LOCK_LIMIT} reference cycles"

    step = fine_step(parameters)
    shift_error, half_error = channel_errors(parameters, now, word, period_ps)
    dut._log.info("%s at %d MHz, word %d: locked after %d reference cycles, set %s reset %s, set %.1f ps and "
                  "reset %.1f ps from their delays (fine step %.1f ps)", corner, mhz, word, cycles, now["set"],
                  now["reset"], shift_error, half_error, step)
    assert abs(shift_error) <= step, f"set path {shift_error:.1f} ps from word/256 of the period"
    assert abs(half_error) <= step, f"reset path {half_error:.1f} ps from half a period after the set path"
    assert not now["ch_load"], "locked before the channel's registers loaded"
    loop.kill()


@cocotb.test()
async def lock_channel_ss_220(dut):
    """Cold start at 220 MHz on the ss line with word 64: the channel is right when locked rises."""
    await channel_at_lock(dut, "ss", 220, 64)


@cocotb.test()
async def lock_channel_ff_370(dut):
    """Cold start at 370 MHz on the ff line with word 0: the channel is right when locked rises."""
    await channel_at_lock(dut, "ff", 370, 0)


@cocotb.test()
async def cold_start_word_255_ff_200(dut):
    """Word 255 written before enable, cold start at 200 MHz on the ff line: lock within the cold-lock limit with
    the channel right, since before the first lock the codes go out at once without the walk."""
    await channel_at_lock(dut, "ff", 200, 255)


# LOCKED THROUGH A DISTURBANCE
async def locked_through(dut, corner, mhz, word, event):
    """Locked with a word, then a disturbance: whenever locked is high the channel is the mapping of the period.

    Locked may stay high for UNLOCK_ALLOWANCE logic cycles after a change of period, the time the decisions need
    to show it. P holds from each exit from tracking until tracking resumes.
    """
    period_ps = 1e6 / mhz
    parameters = line(corner, period_ps)
    step = fine_step(parameters)
    loop = await begin(dut, parameters, period_ps)
    await write(dut, PHASE, word)
    await write(dut, CTRL, ENABLE)
    cycles, now = await wait_lock(dut, loop, COLD_LOCK_LIMIT)
    assert cycles is not None, "no lock before the disturbance"
    start_band = now["band"]
    for item in await hold_lock(dut, loop, 16):
        errors = channel_errors(parameters, item, word, period_ps)
        assert max(abs(error) for error in errors) <= step, f"channel {errors} ps off while locked"

    if event == "restart":
        await write(dut, CTRL, ENABLE | RESTART)
    else:
        loop.set_period(period_ps * {"step": 1.2, "halved": 0.5, "handover": 1.2}[event])

    limit = {"step": SLEW_RELOCK_LIMIT + 200, "halved": 2 * CHECK_INTERVAL + COLD_LOCK_LIMIT // 2,
             "restart": COLD_LOCK_LIMIT // 2 + 100, "handover": HANDOVER_LIMIT // 2 + 100}[event]
    trace, wrong, worst, frozen, moved, lost_seen = LockTrace(), [], 0.0, None, [], False
    for cycle in range(limit):
        now = await sample(dut)
        lost_seen |= bool(now["lost"])
        trace.add(cycle, now)
        if now["locked"]:
            errors = channel_errors(parameters, now, word, loop.period_ps)
            if max(abs(error) for error in errors) > step:
                wrong.append(cycle)
                worst = max(worst, *(abs(error) for error in errors))
        if now["state"] == STATE_TRACK:
            frozen = None
        elif frozen is None:
            frozen = period_sums(dut)
        elif period_sums(dut) != frozen:
            moved.append(cycle)
        if trace.settled(cycle):
            break
    fell, rose, states = trace.fell, trace.rose, trace.states
    late = [cycle for cycle in wrong if not (event != "restart" and cycle < UNLOCK_ALLOWANCE)]
    dut._log.info("%s on the %s line at %d MHz, word %d: locked fell %s and rose %s logic cycles after it, in band %d "
                  "(from %d), states %s, %d locked cycles with the channel wrong (last %s, worst %.0f ps, fine step "
                  "%.1f ps), P moved outside tracking at %s", event, corner, mhz, word, fell, rose, now["band"],
                  start_band, states, len(wrong), wrong[-1] if wrong else None, worst, step, moved[:5])
    assert fell is not None, "locked stayed high"
    assert not moved, f"P moved outside tracking at cycles {moved[:5]}"
    assert not late, f"locked high with the channel wrong at {len(late)} cycles, first {late[0]}, worst {worst:.0f} ps"
    assert rose is not None and now["locked"], f"no lock within {limit} logic cycles"
    if event != "halved":
        assert not lost_seen, "lost set"
    if event == "handover":
        assert start_band == 0 and now["band"] == 1, f"band {start_band} to {now['band']}"
    elif event in ("step", "restart"):
        assert now["band"] == start_band, f"band {start_band} to {now['band']}"
    assert abs(delay_error(loop, now)) <= 2 * step, f"master {delay_error(loop, now):.1f} ps from one period"
    loop.kill()


@cocotb.test()
async def locked_step_20(dut):
    """A 20% longer period while locked at 400 MHz on the tt line with word 64, inside band 0."""
    await locked_through(dut, "tt", 400, 64, "step")


@cocotb.test()
async def locked_halved(dut):
    """The period halves while locked at 200 MHz on the tt line with word 64."""
    await locked_through(dut, "tt", 200, 64, "halved")


@cocotb.test()
async def locked_restart(dut):
    """A restart while locked at 300 MHz on the tt line with word 64."""
    await locked_through(dut, "tt", 300, 64, "restart")


@cocotb.test()
async def locked_handover(dut):
    """A 20% longer period while locked in band 0 at 290 MHz on the tt line with word 64, past the window's top:
    the slew hands over to band 1."""
    await locked_through(dut, "tt", 290, 64, "handover")


# TOP OF THE LINE
@cocotb.test()
async def top_handover(dut):
    """Release at (60, 0) in band 0 on the ff line at 220 MHz, which band 0 cannot reach: the carry past the
    window's top hands over to band 1, which locks."""
    period_ps = 1e6 / 220
    parameters = line("ff", period_ps)
    assert expected_band(parameters, period_ps) == 1, "the case's line takes the period in band 0"
    loop = await begin(dut, parameters, period_ps)
    await preset(dut, 60, 0, true_k(parameters, 0), band=0)
    await write(dut, CTRL, ENABLE)

    start, handover, top, lost_seen, now = loop.reference_cycles, None, 0, False, None
    while loop.reference_cycles - start <= HANDOVER_LIMIT:
        now = await sample(dut)
        top = max(top, now["master"][0]) if now["band"] == 0 else top
        if handover is None and now["band"] == 1:
            handover = loop.reference_cycles - start
        lost_seen |= bool(now["lost"])
        if now["locked"]:
            break
    cycles = loop.reference_cycles - start
    dut._log.info("handover to band 1 after %s reference cycles (highest band 0 tap %d), locked %d after %d, "
                  "codes %s band %d, lost %d", handover, top, now["locked"], cycles, now["master"], now["band"],
                  lost_seen)
    assert handover is not None, "no handover to band 1"
    assert now["locked"] and now["band"] == 1, f"no lock in band 1 within {HANDOVER_LIMIT} reference cycles"
    assert not lost_seen, "lost set by the handover"
    history = await hold_lock(dut, loop, 32)
    errors = [delay_error(loop, item) for item in history]
    assert max(abs(error) for error in errors) <= 2 * fine_step(parameters), \
        f"master {min(errors):.0f} to {max(errors):.0f} ps from one period"
    loop.kill()


# SLEW
async def slew(dut, corner, factor):
    """Locked at 290 MHz after a cold start, then a period step by factor."""
    period_ps = 1e6 / 290
    parameters = line(corner, period_ps)
    loop = await begin(dut, parameters, period_ps)
    await write(dut, CTRL, ENABLE)
    cycles, now = await wait_lock(dut, loop, COLD_LOCK_LIMIT)
    assert cycles is not None, "no lock before the step"
    await hold_lock(dut, loop, 16)

    loop.set_period(period_ps * factor)
    trace, slew_moves = LockTrace(), 0
    previous = now["master"]
    for cycle in range(SLEW_RELOCK_LIMIT + 100):
        now = await sample(dut)
        assert not now["lost"], f"lost set {cycle} cycles after the step"
        trace.add(cycle, now)
        if now["state"] == STATE_ACQUIRE and now["master"] != previous:
            slew_moves += 1
        previous = now["master"]
        if trace.settled(cycle):
            break
    fell, rose, states = trace.fell, trace.rose, trace.states
    error = delay_error(loop, now)
    dut._log.info("period x %.2f: locked fell %s and rose %s logic cycles after the step, %d slew moves, "
                  "states %s, master %s %.1f ps from one period", factor, fell, rose, slew_moves, states,
                  now["master"], error)
    assert fell is not None, "locked stayed high"
    assert STATE_ACQUIRE in states and slew_moves >= 2, "no slew"
    assert rose is not None and rose <= SLEW_RELOCK_LIMIT, f"locked again after {rose} logic cycles"
    assert now["locked"] and abs(error) <= 2 * fine_step(parameters), f"master {error:.1f} ps from one period"
    loop.kill()


def slew_case(corner, factor):
    async def case(dut):
        await slew(dut, corner, factor)
    change = "longer" if factor > 1 else "shorter"
    case.__doc__ = (f"A 20% {change} period while locked at 290 MHz on the {corner} line: locked falls, the "
                    "master slews and locks again, lost stays low.")
    return cocotb.test(name=f"slew_{change}_{corner}_290")(case)


for _corner in ("ss", "ff"):
    for _factor in (1.2, 0.8):
        globals()[f"slew_{'longer' if _factor > 1 else 'shorter'}_{_corner}_290"] = slew_case(_corner, _factor)


# MANUAL FROM RESET
@cocotb.test()
async def manual_from_reset(dut):
    """Every path code resets to tap 0, fine 0 as the holding registers do; a manual preset at word 0 then
    loads the master and the channel, with the reset path half a period from the set path."""
    await quiet_inputs(dut)
    clock = cocotb.start_soon(run_clock(dut, 2500))
    await ClockCycles(dut.clk, 3)
    await ReadOnly()
    for prefix in ("m", "s", "r"):
        assert tap(dut, prefix) == (0, 0), f"{prefix} codes {tap(dut, prefix)} in reset"
    assert bits(dut.line_en) == enabled_groups(0), f"line_en {bits(dut.line_en):08b} in reset"
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)

    # P = 34 x 7.0 + 2 = 240, so the reset path is at P/2 = 17 x 7.0 + 1
    loads = {"m_load": 0, "ch_load": 0}

    async def monitor():
        while True:
            now = await sample(dut)
            for name in loads:
                loads[name] += now[name]

    watch = cocotb.start_soon(monitor())
    await preset(dut, 34, 2, k_steps=7.0)
    now = await settle_channel(dut)
    watch.cancel()
    period, k = held_period(34, 2, 7.0)
    dut._log.info("set %s reset %s after %d master and %d channel loads", now["set"], now["reset"], loads["m_load"],
                  loads["ch_load"])
    assert loads["m_load"] >= 1, "the preset master code was never loaded"
    assert loads["ch_load"] >= 1, "ch_load never rose"
    assert (now["set"], now["reset"]) == reference_codes(0, period, k) == ((0, 0), (17, 1))
    clock.kill()


# MAPPING REFERENCE
def split(delay, k_steps):
    """Coarse tap and rounded fine code of a delay in fine steps."""
    coarse = min(math.floor(delay / k_steps), 63) if k_steps > 0 else 63
    fine = math.floor(delay - coarse * k_steps + Fraction(1, 2))
    return coarse, min(max(fine, 0), FINE_MAX)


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


async def settle_channel(dut, cycles=CHANNEL_SETTLE):
    """Samples until the channel codes have been still for the given cycles."""
    now = await sample(dut)
    still = 0
    for _ in range(1000):
        was = now
        now = await sample(dut)
        still = still + 1 if (now["set"], now["reset"]) == (was["set"], was["reset"]) else 0
        if still >= cycles:
            return now
    raise AssertionError("channel codes never settled")


@cocotb.test()
async def mapping(dut):
    """Set and reset codes at K = 3.6, n = 35, F = 2 (P about 128), with one shared rounding."""
    clock = await begin_open(dut)
    await preset(dut, coarse=35, fine=2, k_steps=3.6)
    period, k = held_period(35, 2, 3.6)

    for word in (10, 0, 64, 40, 200):
        await write(dut, PHASE, word)
        now = await settle_channel(dut)
        expected = reference_codes(word, period, k)
        dut._log.info("word %d: set %s reset %s, expected %s", word, now["set"], now["reset"], expected)
        assert (now["set"], now["reset"]) == expected, f"word {word}"
        if word == 10:
            assert now["set"] == (1, 1)
        top_tap = max(now["master"][0], now["set"][0], now["reset"][0])
        assert now["line_en"] == enabled_groups(top_tap), f"line_en {now['line_en']:08b}"
    assert bits(dut.m_load) == 0 and bits(dut.cal) == 0
    assert tap(dut, "m") == (35, 2), "the preset master code is not out"
    clock.kill()


@cocotb.test()
async def word_write_phases(dut):
    """A one-word change written at every cycle of a mapping, and just after it, reaches the channel.

    The mapper idles once its result is out, so a second write of the same word
    starts the mapping that the change then meets.
    """
    clock = await begin_open(dut)
    await preset(dut, coarse=35, fine=2, k_steps=3.6)
    period, k = held_period(35, 2, 3.6)
    first, second = reference_codes(10, period, k), reference_codes(11, period, k)
    assert first != second

    missed = []
    for offset in range(MAPPING_CYCLES + 2):
        await write(dut, PHASE, 10)
        now = await settle_channel(dut)
        assert (now["set"], now["reset"]) == first
        await write(dut, PHASE, 10)
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert not bits(dut.ctrl.map_due), "the mapper did not take the rewritten word at the next edge"
        for _ in range(offset):
            await FallingEdge(dut.clk)
        await write(dut, PHASE, 11)
        now = await settle_channel(dut)
        if (now["set"], now["reset"]) != second:
            missed.append(offset)
    dut._log.info("word 10 to 11 missed at offsets %s", missed)
    assert not missed, f"the write of word 11 was lost at offsets {missed} after valid"
    clock.kill()


@cocotb.test()
async def word_walk(dut):
    """A word write from 0 to 128 walks the channel in steps of at most 32 codes, four loads."""
    clock = await begin_open(dut)
    await preset(dut, coarse=62, fine=FINE_MAX, k_steps=3.6)
    period, k = held_period(62, FINE_MAX, 3.6)
    await settle_channel(dut)

    history = []

    async def monitor():
        while True:
            history.append(await sample(dut))

    watch = cocotb.start_soon(monitor())
    await ClockCycles(dut.clk, 4)
    await write(dut, PHASE, 128)
    await ClockCycles(dut.clk, 400)
    watch.kill()
    first = history[0]

    # reference walk of the ideal set delay
    target = Fraction(math.floor(128 * period * 64 / 256), 64)
    ideal, walk = Fraction(0), []
    while ideal != target:
        ideal = min(ideal + 32, target)
        walk.append(reference_from_ideal(ideal, period, k))

    def codes(index):
        return history[index]["set"], history[index]["reset"]

    applied, applied_cycles = [], []
    for index in range(1, len(history)):
        if codes(index) != codes(index - 1):
            applied.append(codes(index))
            applied_cycles.append(index)
            assert history[index - 1]["ch_load"] == 0, f"codes changed under ch_load, cycle {index}"
            assert history[index]["ch_load"] == 0, f"codes changed under ch_load, cycle {index}"
        if index >= 2:
            loaded = codes(index - 1) != codes(index - 2)
            assert history[index]["ch_load"] == loaded, f"ch_load {history[index]['ch_load']} at cycle {index}"

    dut._log.info("applications %s at cycles %s, reference walk %s", applied, applied_cycles, walk)
    assert len(applied) == 4, f"{len(applied)} loads"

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
    clock.kill()


@cocotb.test()
async def registers(dut):
    """Reset values, manual writes, KCAL of 24.0 and the lost flag."""
    clock = await begin_open(dut)

    resets = {CTRL: 0, PHASE: 0, STATUS: STATE_WAIT << 4, BAND: 0, COARSE: 0, FINE: 0,
              KCAL_LOW: K_NOMINAL[0] & 0xFF, KCAL_HIGH: K_NOMINAL[0] >> 8, LOCKCNT: 16}
    for addr, value in resets.items():
        got = await read(dut, addr)
        assert got == value, f"register {addr} reads {got:#04x} after reset, not {value:#04x}"

    # loop codes ignore writes outside manual mode
    await write(dut, COARSE, 40)
    assert await read(dut, COARSE) == 0
    await write(dut, PHASE, 0x5A)
    assert await read(dut, PHASE) == 0x5A
    await write(dut, LOCKCNT, 7)
    assert await read(dut, LOCKCNT) == 7
    await write(dut, CTRL, HOLD | RESTART)
    assert await read(dut, CTRL) == HOLD, "restart does not clear itself"
    await write(dut, PHASE, 0)

    # K of 24.0 needs the high nibble; a fine code above the line is held at its top
    await preset(dut, coarse=40, fine=FINE_MAX + 1, k_steps=24.0, band=1)
    assert await read(dut, FINE) == FINE_MAX, "FINE above the line not held at its top"
    await write(dut, FINE, 0xFF)
    assert await read(dut, FINE) == FINE_MAX, "FINE of 0xFF not held at the top of the line"
    await write(dut, FINE, 0)
    assert await read(dut, KCAL_LOW) == 0x00
    assert await read(dut, KCAL_HIGH) == 0x06
    assert await read(dut, COARSE) == 40
    assert await read(dut, BAND) == 1
    assert bits(dut.band) == 1
    await write(dut, BAND, 2)
    assert await read(dut, BAND) == 0, "BAND holds more than bit 0"
    await write(dut, BAND, 1)
    await write(dut, PHASE, 1)
    now = await settle_channel(dut)
    period, k = held_period(40, 0, 24.0)
    assert (now["set"], now["reset"]) == reference_codes(1, period, k) == ((0, 4), (20, 4))

    # lost from a coarse code below 16, and ERROR under hold; cleared by writing 1
    await write(dut, COARSE, 15)
    await write(dut, CTRL, ENABLE | HOLD)
    await ClockCycles(dut.clk, 30)
    status = await read(dut, STATUS)
    assert status == (STATE_ERROR << 4) | 0x02, f"STATUS {status:#04x}"
    assert bits(dut.lost) == 1 and bits(dut.locked) == 0
    await write(dut, STATUS, 0x00)
    assert await read(dut, STATUS) & 0x02, "lost cleared by a write of 0"
    await write(dut, STATUS, 0x02)
    status = await read(dut, STATUS)
    assert status == STATE_ERROR << 4, f"STATUS {status:#04x} after the clear"
    assert bits(dut.lost) == 0
    clock.kill()
