import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import code_reg_post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 2.5e-9
FIRST = 1e-9
CLOCK_EDGE = 100e-12
CODE_EDGE = 50e-12
SLIDE = 25e-12
START = -425e-12
CHANGES = 66
SETTLE = 500e-12      # the selects follow a write this long after its clock edge
CASE_START = FIRST + (CHANGES + 4) * PERIOD + 500e-12
CELL = PERIOD / 49
HIGH = 0.4 * PERIOD
TAP_EDGE = 20e-12


# SWEEP AS THE DECK MAKES IT

def schedule(skip=(), changes=CHANGES):
    """(time, old, new) of every code change between 7 and 56, each 25 ps later than the last.

    skip holds the indices of changes to leave out; leave out pairs to keep the codes in turn.
    """
    result, code = [], 7
    for index in range(changes):
        new = 56 if index % 2 == 0 else 7
        if index in skip:
            continue
        result.append((FIRST + (2 + index) * PERIOD + START + index * SLIDE, code, new))
        code = new
    return result


def case_schedule(code):
    """(time, old, new) of the entry to 24 and the deck's tap changes, two periods apart."""
    result = [(CASE_START, code, code_reg_post.ENTRY)]
    for index, (old, new) in enumerate(code_reg_post.CASES):
        result.append((CASE_START + 2 * (index + 1) * PERIOD, old, new))
    return result


def mux_output(edges, sweep, runts=(), merged=None, shifted=None):
    """Mux output over the cases: each clock edge's tap, a cell a tap later, high for 40% of the period.

    runts are (time, width) high pulses laid over a low phase. merged is the index of a high phase
    that is held through the next one, which loses that rising edge. shifted is (index, delay) of a
    high phase that comes late.
    """
    changes = [(time, new) for time, _, new in sweep if time >= CASE_START]
    pulses = []
    for edge in edges[edges > CASE_START - PERIOD]:
        code = [new for time, new in changes if time < edge]
        code = code[-1] if code else code_reg_post.ENTRY
        pulses.append([edge + code * CELL, edge + code * CELL + HIGH])
    if shifted is not None:
        pulses[shifted[0]] = [time + shifted[1] for time in pulses[shifted[0]]]
    if merged is not None:
        pulses[merged][1] = pulses[merged + 1][1]
        del pulses[merged + 1]
    pulses += [[time, time + width] for time, width in runts]
    times, values = [0.0], [0.0]
    for rise, fall in sorted(pulses):
        times += [rise - TAP_EDGE / 2, rise + TAP_EDGE / 2, fall - TAP_EDGE / 2, fall + TAP_EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


def lines_of(code, one_hot):
    """Register state lines for a code: six binary bits, or the sixteen one-hot selects."""
    if one_hot:
        return [int(code % 8 == index) for index in range(8)] + [int(code // 8 == index) for index in range(8)]
    return [(code >> bit) & 1 for bit in range(6)]


def selects_of(lines, one_hot, decode=None):
    if one_hot:
        return lines
    code = sum(bit << index for index, bit in enumerate(lines))
    return lines_of((decode or {}).get(code, code), True)


def fine_model(edges, cases, overshoot=None, stuck=None, offset=0, codes=None, pulses=()):
    """Fine code bits and selects: 13 through the sweep, then the deck's fine codes with the cases.

    A write's selects move SETTLE after the first clock edge that follows its change. overshoot is
    ("or" or "and", duration): for that long they first show the OR or the AND of the old and the new
    code. stuck is (change index, select) of a select that keeps its level at that write. offset is
    added to the code before the decode. pulses are (select, start, width, level) that hold a select
    at level (a share of the supply) for width, laid over the rest afterwards.
    """
    if codes is None:
        codes = [code_reg_post.FINE_ENTRY] + [new for _, new in code_reg_post.FINE_CASES]
    sweep = [(time, new) for (time, _, _), new in zip(case_schedule(7), codes)] if cases else []

    corners = {}
    for bit, name in enumerate(code_reg_post.FINE):
        times, values, old = [0.0], [VDD * ((13 >> bit) & 1)], 13
        for time, new in sweep:
            times += [time - CODE_EDGE / 2, time + CODE_EDGE / 2]
            values += [VDD * ((old >> bit) & 1), VDD * ((new >> bit) & 1)]
            old = new
        corners[name] = (times, values)

    def decoded(code):
        return code_reg_post.thermometer(code + offset)

    levels = decoded(13)
    times, tracks = [0.0], [levels]
    old = 13
    for number, (time, new) in enumerate(sweep):
        settle = edges[edges > time][0] + SETTLE
        target = decoded(new)
        if stuck is not None and stuck[0] == number:
            target[stuck[1]] = levels[stuck[1]]
        if overshoot is not None:
            kind, duration = overshoot
            middle = decoded((old | new) if kind == "or" else (old & new))
            times += [settle - CODE_EDGE / 2, settle + CODE_EDGE / 2]
            tracks += [levels, middle]
            times += [settle + duration - CODE_EDGE / 2, settle + duration + CODE_EDGE / 2]
            tracks += [middle, target]
        else:
            times += [settle - CODE_EDGE / 2, settle + CODE_EDGE / 2]
            tracks += [levels, target]
        levels, old = target, new
    for index, name in enumerate(code_reg_post.SELECTS):
        corners[name] = (times, [VDD * track[index] for track in tracks])
    return corners, list(pulses)


def register(close_one=1050e-12, close_zero=1050e-12, one_hot=False, skip=(), changes=CHANGES, undecided=None,
             reset_code=0, decode=None, cases=False, runts=(), merged=None, shifted=None, fine=None):
    """Waveforms of the deck's sweep around a model register.

    A state line that a change moves takes its new value when the change comes before the edge plus
    the close of that value, and keeps the old one otherwise. With one_hot the sixteen selects are
    the state, as in the old register; otherwise the six bits are, decoded after the latches.
    undecided is the index of a write whose lo3 is left at half the supply. With cases the run goes on
    through the tap changes after the sweep, the case switch and the mux output with them, and the
    fine code changes with the tap changes; fine holds the options of fine_model.
    """
    sweep = schedule(skip, changes)
    end = FIRST + (changes + 2) * PERIOD - 25e-12
    if cases:
        sweep = sweep + case_schedule(sweep[-1][2] if sweep else 7)
        end = CASE_START + (2 * len(code_reg_post.CASES) + 2) * PERIOD
    edges = FIRST + PERIOD * np.arange(int((end - FIRST) / PERIOD) + 1)

    corners = {"ck": ([0.0], [0.0])}
    for edge in edges:
        corners["ck"][0].extend([edge - CLOCK_EDGE / 2, edge + CLOCK_EDGE / 2, edge + PERIOD / 2 - CLOCK_EDGE / 2,
                                 edge + PERIOD / 2 + CLOCK_EDGE / 2])
        corners["ck"][1].extend([0.0, VDD, VDD, 0.0])

    code_times, codes = [0.0], [7]
    for time, _, new in sweep:
        code_times.append(time)
        codes.append(new)
    for bit, name in enumerate(code_reg_post.CODE):
        times, values = [0.0], [VDD * ((7 >> bit) & 1)]
        for time, old, new in sweep:
            times += [time - CODE_EDGE / 2, time + CODE_EDGE / 2]
            values += [VDD * ((old >> bit) & 1), VDD * ((new >> bit) & 1)]
        corners[name] = (times, values)
    if cases:
        corners["case"] = ([0.0, CASE_START - CODE_EDGE / 2, CASE_START + CODE_EDGE / 2], [0.0, 0.0, VDD])
        corners["mux_out"] = mux_output(edges, sweep, runts, merged, shifted)
    else:
        corners["case"] = ([0.0], [0.0])
        corners["mux_out"] = ([0.0], [0.0])

    by_edge = {int(np.argmin(np.abs(edges - time))): (time, old, new) for time, old, new in sweep}
    state = lines_of(reset_code, one_hot)
    select_times, select_levels = [0.0], [selects_of(state, one_hot, decode)]
    for index, edge in enumerate(edges):
        if index in by_edge:
            time, old, new = by_edge[index]
            offset = time - edge
            state = [line_new if line_old == line_new or offset < (close_one if line_new else close_zero) else line_old
                     for line_old, line_new in zip(lines_of(old, one_hot), lines_of(new, one_hot))]
        else:
            present = codes[int(np.searchsorted(code_times, edge)) - 1]
            state = lines_of(present, one_hot)
        levels = [float(level) for level in selects_of(state, one_hot, decode)]
        if index == undecided:
            levels[3] = 0.5
        select_times += [edge + SETTLE - CODE_EDGE / 2, edge + SETTLE + CODE_EDGE / 2]
        select_levels += [select_levels[-1], levels]
    for line, name in enumerate(code_reg_post.LOW + code_reg_post.HIGH):
        corners[name] = (select_times, [VDD * levels[line] for levels in select_levels])

    fine_corners, pulses = fine_model(edges, cases, **(fine or {}))
    corners.update(fine_corners)
    pulse_corners = []
    for _, start, width, _ in pulses:
        pulse_corners.append([start - CODE_EDGE / 2, start + CODE_EDGE / 2, start + width - CODE_EDGE / 2,
                              start + width + CODE_EDGE / 2])

    time = np.unique(np.concatenate([np.array(times) for times, _ in corners.values()] + [np.linspace(0, end, 4000)]
                                    + [np.array(points) for points in pulse_corners]))
    time = time[(time >= 0) & (time <= end)]
    data = {"time": time}
    for name, (times, values) in corners.items():
        data[name] = np.interp(time, times, values)
    for (select, _, _, level), points in zip(pulses, pulse_corners):
        shape = np.interp(time, points, [0.0, 1.0, 1.0, 0.0])
        name = code_reg_post.SELECTS[select]
        data[name] = data[name] * (1 - shape) + VDD * level * shape
    return data


def offsets_in(transition, low, high):
    """Offsets of one transition's changes in [low, high), from the schedule."""
    found = []
    for time, old, new in schedule():
        offset = time - FIRST - round((time - FIRST) / PERIOD) * PERIOD
        if (old, new) == transition and low <= offset < high:
            found.append(offset)
    return found


def write(path, data):
    names = ["time"] + code_reg_post.COLUMNS
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.12e", header=" ".join(names),
               comments="")


# CHANGES AND WRITES

def test_changes_found_with_their_codes():
    changes = code_reg_post.code_changes(register(), VDD)
    assert len(changes) == CHANGES
    assert changes[0][1:] == (7, 56) and changes[1][1:] == (56, 7)
    np.testing.assert_allclose(changes[0][0], FIRST + 2 * PERIOD + START, atol=1e-13)


def test_offsets_positive_when_the_code_changes_after_the_edge():
    results = code_reg_post.writes(register(), VDD)
    swept = [write for write in results if write["offset"] is not None]
    assert len(swept) == CHANGES
    np.testing.assert_allclose(swept[0]["offset"], START, atol=1e-13)
    np.testing.assert_allclose(swept[1]["offset"], START + SLIDE, atol=1e-13)
    np.testing.assert_allclose(swept[CHANGES - 1]["offset"], START + (CHANGES - 1) * SLIDE, atol=1e-13)
    assert results[0]["offset"] is None and results[0]["taps"] == [7]


def test_writes_read_before_the_next_edge():
    results = code_reg_post.writes(register(close_one=1050e-12, close_zero=1050e-12), VDD)
    early = next(write for write in results if write["offset"] is not None and write["offset"] < 0)
    late = next(write for write in results if write["offset"] is not None and write["offset"] > 1100e-12)
    assert early["taps"] == [early["new"]]
    assert late["taps"] == [late["old"]]


# FIGURES

def test_balanced_binary_register_has_no_race():
    result = code_reg_post.figures(code_reg_post.writes(register(1050e-12, 1050e-12), VDD))
    assert result["race_count"] == 0
    assert result["sweep_steps"] == CHANGES
    assert result["partial_writes"] == 0
    latest = min(max(offsets_in(transition, -1e-9, 1050e-12)) for transition in code_reg_post.TRANSITIONS)
    assert result["window_close_ps"] == pytest.approx(latest * 1e12, abs=0.01)


@pytest.mark.parametrize("close_one, close_zero", [(950e-12, 1100e-12), (1100e-12, 950e-12)])
def test_unbalanced_binary_register_writes_partial_codes_but_one_tap(close_one, close_zero):
    result = code_reg_post.figures(code_reg_post.writes(register(close_one, close_zero), VDD))
    window = sum(len(offsets_in(transition, 950e-12, 1100e-12)) for transition in code_reg_post.TRANSITIONS)
    assert result["race_count"] == 0
    assert result["partial_writes"] == window


@pytest.mark.parametrize("close_one, close_zero", [(930e-12, 1100e-12), (1100e-12, 930e-12)])
def test_one_hot_register_counts_no_tap_and_two_taps(close_one, close_zero):
    result = code_reg_post.figures(code_reg_post.writes(register(close_one, close_zero, one_hot=True), VDD))
    window = sum(len(offsets_in(transition, 930e-12, 1100e-12)) for transition in code_reg_post.TRANSITIONS)
    assert window > 5
    assert result["race_count"] == window
    assert result["sweep_steps"] == CHANGES


def test_write_without_change_must_keep_its_code():
    # 7 and 56 differ in every bit, so only the writes of the unchanged code 7 before the sweep can
    # show a decoder that puts a code on the wrong tap.
    data = register(decode={7: 15})
    with pytest.raises(ValueError, match="not made of the bits"):
        code_reg_post.figures(code_reg_post.writes(data, VDD))


def test_undecided_select_counts_as_race():
    result = code_reg_post.figures(code_reg_post.writes(register(undecided=40), VDD))
    assert result["race_count"] == 1


def test_reset_reads_tap_zero():
    assert code_reg_post.reset_tap(register(), VDD) == 0


@pytest.mark.parametrize("reset_code", [7, 63])
def test_reset_to_another_tap_fails(reset_code):
    with pytest.raises(ValueError, match="reset"):
        code_reg_post.reset_tap(register(reset_code=reset_code), VDD)


def test_reset_with_no_tap_fails():
    data = register()
    data["lo0"] = np.where(data["time"] < FIRST, 0.0, data["lo0"])
    with pytest.raises(ValueError, match="reset"):
        code_reg_post.reset_tap(data, VDD)


def test_missing_steps_fail():
    with pytest.raises(ValueError, match="gap"):
        code_reg_post.figures(code_reg_post.writes(register(skip={30, 31}), VDD))


def test_short_sweep_fails():
    with pytest.raises(ValueError, match="short of"):
        code_reg_post.figures(code_reg_post.writes(register(changes=60), VDD))


def test_change_outside_the_list_fails():
    data = register()
    data["c5"] = np.zeros_like(data["c5"])      # 7 and 24 in place of 7 and 56
    with pytest.raises(ValueError, match="outside"):
        code_reg_post.figures(code_reg_post.writes(data, VDD))


def test_flat_clock_fails():
    data = register()
    data["ck"] = np.zeros_like(data["ck"])
    with pytest.raises(ValueError):
        code_reg_post.writes(data, VDD)


def test_change_without_a_read_fails():
    data = register()
    keep = data["time"] <= FIRST + (CHANGES + 1) * PERIOD + 1300e-12
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(ValueError, match="no read"):
        code_reg_post.writes(data, VDD)


# CASES

def case_figures(data):
    return code_reg_post.glitches(data, VDD, code_reg_post.case_start(data, VDD), PERIOD)


def low_phase(index):
    """Middle of the low phase after the index-th case change's first new-tap pulse."""
    time, _, new = case_schedule(7)[index + 1]
    edge = FIRST + PERIOD * np.ceil((time - FIRST) / PERIOD)
    return edge + new * CELL + HIGH + (PERIOD - HIGH) / 2


def test_clean_tap_changes_have_no_glitch():
    result = case_figures(register(cases=True))
    assert result["glitch_count"] == 0
    assert result["case_changes"] == len(code_reg_post.CASES)
    assert result["shortest_pulse_ps"] == pytest.approx(HIGH * 1e12, abs=1)


def test_runt_in_a_low_phase_counts_its_pulse_and_both_gaps():
    data = register(cases=True, runts=[(low_phase(0) - 100e-12, 200e-12)])
    result = case_figures(data)
    assert result["glitch_count"] == 3
    assert result["shortest_pulse_ps"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("widths", [(150e-12, 250e-12), (250e-12, 150e-12)])
def test_shortest_of_two_runts(widths):
    runts = [(low_phase(1) - widths[0] / 2, widths[0]), (low_phase(3) - widths[1] / 2, widths[1])]
    result = case_figures(register(cases=True, runts=runts))
    assert result["glitch_count"] == 6
    assert result["shortest_pulse_ps"] == pytest.approx(150, abs=1)


def test_lost_rising_edge_counts_once():
    result = case_figures(register(cases=True, merged=6))
    assert result["glitch_count"] == 1


def test_late_rising_edge_counts_both_gaps():
    assert case_figures(register(cases=True, shifted=(8, 700e-12)))["glitch_count"] == 2


@pytest.mark.parametrize("delay", [500e-12, -500e-12])
def test_edge_moved_less_than_a_quarter_period_is_not_counted(delay):
    assert case_figures(register(cases=True, shifted=(8, delay)))["glitch_count"] == 0


def test_runt_before_the_cases_is_not_counted():
    data = register(cases=True, runts=[(CASE_START + PERIOD / 4, 200e-12)])
    assert case_figures(data)["glitch_count"] == 0


def test_cases_out_of_order_fail():
    data = register(cases=True)
    for name in code_reg_post.CODE:
        data[name] = np.where(data["time"] > CASE_START + 7 * PERIOD, data[name][-1], data[name])
    with pytest.raises(ValueError, match="not the cases"):
        case_figures(data)


def test_missing_case_switch_fails():
    data = register(cases=True)
    data["case"] = np.zeros_like(data["case"])
    with pytest.raises(ValueError, match="case switch"):
        code_reg_post.case_start(data, VDD)


def test_flat_mux_output_fails():
    data = register(cases=True)
    data["mux_out"] = np.zeros_like(data["mux_out"])
    with pytest.raises(ValueError, match="rise crossing"):
        case_figures(data)


# FINE SELECTS

def fine_figures(data):
    return code_reg_post.fine_glitches(data, VDD, code_reg_post.case_start(data, VDD), PERIOD)


def settled(index):
    """A time after the index-th fine code change of the cases (0 the entry) has settled."""
    return case_schedule(7)[index][0] + 3.5e-9


def test_thermometer_counts_selects_below_the_code():
    assert code_reg_post.thermometer(7) == [1] * 7 + [0] * 13
    assert code_reg_post.thermometer(0) == [0] * 20
    assert code_reg_post.thermometer(20) == [1] * 20


def test_monotone_fine_changes_have_no_glitch():
    result = fine_figures(register(cases=True))
    assert result == {"fine_select_glitch": 0, "fine_glitch_ps": 0.0, "fine_changes": len(code_reg_post.FINE_CASES)}


def test_or_of_both_codes_counts_selects_beyond_them():
    # 13 to 7 raises th13 and th14, 7 to 8 and 8 to 7 raise th8 to th14, 15 to 16 and 16 to 15
    # raise th16 to th19, each rising and falling once.
    result = fine_figures(register(cases=True, fine={"overshoot": ("or", 200e-12)}))
    assert result["fine_select_glitch"] == 2 * (2 + 7 + 7 + 4 + 4)
    assert result["fine_glitch_ps"] == pytest.approx(200, abs=0.5)


def test_and_of_both_codes_counts_selects_below_them():
    # 13 to 7 drops th5 and th6, 7 to 8 and 8 to 7 drop th0 to th6, 15 to 16 and 16 to 15 drop
    # th0 to th14.
    result = fine_figures(register(cases=True, fine={"overshoot": ("and", 120e-12)}))
    assert result["fine_select_glitch"] == 2 * (2 + 7 + 7 + 15 + 15)
    assert result["fine_glitch_ps"] == pytest.approx(120, abs=0.5)


@pytest.mark.parametrize("offset", [1, -1])
def test_decode_off_by_one_misses_every_read(offset):
    # One wrong select at the read before the entry and after each of the seven changes, and at each
    # change one select crossing that should have stayed.
    assert fine_figures(register(cases=True, fine={"offset": offset}))["fine_select_glitch"] == 8 + 7


def test_select_that_should_stay_crosses_twice():
    pulses = [(3, settled(3), 300e-12, 0.0)]
    result = fine_figures(register(cases=True, fine={"pulses": pulses}))
    assert result["fine_select_glitch"] == 2
    assert result["fine_glitch_ps"] == pytest.approx(300, abs=0.5)


def test_select_that_should_change_crosses_three_times():
    # 7 to 15 raises th7 1 ns before settled(3), where it falls back to rise again 300 ps later.
    pulses = [(7, settled(3), 300e-12, 0.0)]
    result = fine_figures(register(cases=True, fine={"pulses": pulses}))
    assert result["fine_select_glitch"] == 2
    assert result["fine_glitch_ps"] == pytest.approx(1300, abs=0.5)


@pytest.mark.parametrize("widths", [(150e-12, 300e-12), (300e-12, 150e-12)])
def test_longest_of_two_glitches(widths):
    pulses = [(3, settled(3), widths[0], 0.0), (19, settled(6), widths[1], 1.0)]
    result = fine_figures(register(cases=True, fine={"pulses": pulses}))
    assert result["fine_select_glitch"] == 4
    assert result["fine_glitch_ps"] == pytest.approx(300, abs=0.5)


def test_select_that_misses_its_write_counts_once():
    # th15 stays low from 15 to 16, and 16 to 15 then asks for the low it already has.
    result = fine_figures(register(cases=True, fine={"stuck": (4, 15)}))
    assert result["fine_select_glitch"] == 1
    assert result["fine_glitch_ps"] == 0.0


def test_undecided_select_at_a_read_counts_once():
    read = case_schedule(7)[4][0] - code_reg_post.SAMPLE_LEAD
    pulses = [(3, read - 200e-12, 400e-12, 0.55)]
    assert fine_figures(register(cases=True, fine={"pulses": pulses}))["fine_select_glitch"] == 1


def test_fine_cases_out_of_order_fail():
    codes = [7, 8, 7, 15, 16, 15, 8]
    with pytest.raises(ValueError, match="not the cases"):
        fine_figures(register(cases=True, fine={"codes": codes}))


def test_fine_cases_from_another_entry_fail():
    codes = [6, 8, 7, 15, 16, 15, 7]
    with pytest.raises(ValueError, match="fine code 7"):
        fine_figures(register(cases=True, fine={"codes": codes}))


def test_fine_change_before_the_cases_fails():
    data = register(cases=True)
    window = (data["time"] > CASE_START - 6e-9) & (data["time"] < CASE_START - 4e-9)
    data["f0"] = np.where(window, 0.0, data["f0"])
    with pytest.raises(ValueError, match="before the cases"):
        fine_figures(data)


def test_flat_fine_code_fails():
    data = register(cases=True)
    for name in code_reg_post.FINE:
        data[name] = np.full_like(data[name], data[name][0])
    with pytest.raises(ValueError, match="never changes"):
        fine_figures(data)


def test_run_cut_after_the_last_fine_change_fails():
    data = register(cases=True)
    keep = data["time"] <= case_schedule(7)[-1][0] + PERIOD / 2
    with pytest.raises(ValueError, match="ends less than a period"):
        fine_figures({name: values[keep] for name, values in data.items()})


# SCRIPT

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "code_reg_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write(tmp_path / code_reg_post.FILE, register(cases=True))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert printed["race_count"] == "0" and printed["sweep_steps"] == str(CHANGES)
    assert printed["reset_tap"] == "0"
    assert printed["glitch_count"] == "0" and printed["case_changes"] == str(len(code_reg_post.CASES))
    assert printed["fine_select_glitch"] == "0" and printed["fine_changes"] == str(len(code_reg_post.FINE_CASES))


def test_script_counts_a_fine_overshoot(tmp_path):
    write(tmp_path / code_reg_post.FILE, register(cases=True, fine={"overshoot": ("or", 200e-12)}))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "fine_select_glitch = 48" in done.stdout.splitlines()


def test_script_counts_a_runt(tmp_path):
    write(tmp_path / code_reg_post.FILE, register(cases=True, runts=[(low_phase(0) - 100e-12, 200e-12)]))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "glitch_count = 3" in done.stdout.splitlines()


def test_script_fails_without_the_cases(tmp_path):
    write(tmp_path / code_reg_post.FILE, register())
    done = run_post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""


def test_script_fails_on_missing_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("missing", ["hi7", "mux_out", "f2", "th19"])
def test_script_fails_on_missing_column(tmp_path, missing):
    data = register(cases=True)
    names = ["time"] + [name for name in code_reg_post.COLUMNS if name != missing]
    np.savetxt(tmp_path / code_reg_post.FILE, np.column_stack([data[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")
    done = run_post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""


def test_script_fails_on_cut_row(tmp_path):
    path = tmp_path / code_reg_post.FILE
    write(path, register(cases=True))
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-1] + [text[-1][:30]]) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
