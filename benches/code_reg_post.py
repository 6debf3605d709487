#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measurement.measure import crossings, pulse_widths  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402

FILE = "code_reg.txt"
CODE = [f"c{bit}" for bit in range(6)]
LOW = [f"lo{index}" for index in range(8)]
HIGH = [f"hi{index}" for index in range(8)]
FINE = [f"f{bit}" for bit in range(5)]
SELECTS = [f"th{index}" for index in range(20)]
COLUMNS = ["ck"] + CODE + LOW + HIGH + ["case", "mux_out"] + FINE + SELECTS

TRANSITIONS = [(7, 56), (56, 7)]   # the deck's code changes, each swept on its own
SPAN = (-400e-12, 1150e-12)   # offsets from the clock edge that every transition must reach
STEP = 25e-12                 # largest gap in the sweep, twice that within one transition
TOLERANCE = 1e-12             # on SPAN and STEP, for the crossings' interpolation
MERGE = 20e-12                # bit crossings this close together are one code change
GUARD = 60e-12                # the code is read this far either side of a change
SAMPLE_LEAD = 100e-12         # a write's result is read this long before the next clock edge
BEFORE = 800e-12              # a code change this long before a clock edge belongs to that edge
DECIDED = 0.2                 # a select within this share of the supply from a rail is decided

CASES = [(24, 19), (19, 24), (24, 31), (31, 32), (32, 31), (31, 24)]   # the deck's tap changes, in order
ENTRY = 24                    # the cases start from this code
PULSE_SHARE = 0.15            # a mux output high or low time under this share of the period is a glitch
SLIP_SHARE = 0.25             # a gap between rising edges off the period by more than this share is a glitch

FINE_ENTRY = 7                # the fine code at the entry to the cases
FINE_CASES = [(7, 8), (8, 7), (7, 15), (15, 16), (16, 15), (15, 7)]   # the deck's fine code changes, in order


# CODE CHANGES

def code_at(data, time, vdd, bits=CODE):
    """The code that the levels of its bits give at a time, coarse unless bits names others."""
    return sum(int(np.interp(time, data["time"], data[name]) > vdd / 2) << bit for bit, name in enumerate(bits))


def bit_crossings(data, name, vdd):
    """Crossing times of one code bit, rising and falling; none for a bit that never changes."""
    high = data[name] >= vdd / 2
    found = []
    if np.any(~high[:-1] & high[1:]):
        found.append(crossings(data["time"], data[name], vdd / 2, "rise"))
    if np.any(high[:-1] & ~high[1:]):
        found.append(crossings(data["time"], data[name], vdd / 2, "fall"))
    return found


def code_changes(data, vdd, bits=CODE):
    """(time, old code, new code) of every change of a code, coarse unless bits names others, in time order."""
    found = [times for name in bits for times in bit_crossings(data, name, vdd)]
    times = np.sort(np.concatenate(found)) if found else np.array([])
    if times.size == 0:
        raise ValueError(f"the code on {bits[0]} to {bits[-1]} never changes")
    groups = np.split(times, np.flatnonzero(np.diff(times) > MERGE) + 1)
    changes = []
    for group in groups:
        time = float(np.mean(group))
        old, new = code_at(data, time - GUARD, vdd, bits), code_at(data, time + GUARD, vdd, bits)
        if old == new:
            raise ValueError(f"code crossings at {time * 1e9:.4f} ns leave the code at {old}")
        changes.append((time, old, new))
    return changes


# WRITES

def selected(data, time, vdd):
    """Taps selected at a time, and whether every select line is decided."""
    levels = {name: float(np.interp(time, data["time"], data[name])) / vdd for name in LOW + HIGH}
    decided = all(level < DECIDED or level > 1 - DECIDED for level in levels.values())
    low = [index for index, name in enumerate(LOW) if levels[name] > 0.5]
    high = [index for index, name in enumerate(HIGH) if levels[name] > 0.5]
    return [8 * row + column for row in high for column in low], decided


def reset_tap(data, vdd):
    """The tap that the reset selects, read just before the first clock edge; it must be tap 0."""
    edges = crossings(data["time"], data["ck"], vdd / 2, "rise")
    taps, decided = selected(data, edges[0] - SAMPLE_LEAD, vdd)
    if not decided or taps != [0]:
        raise ValueError(f"the reset selects taps {taps}{'' if decided else ', some select undecided'}, not tap 0")
    return taps[0]


def writes(data, vdd, end=None):
    """Every clock edge whose result is read before the next one, with the code change it met.

    Only changes and edges before end count. A change belongs to the last clock edge before it or
    up to BEFORE after it, and its offset is its time less that edge's, positive when the code
    changes after the edge.
    """
    end = data["time"][-1] if end is None else end
    edges = crossings(data["time"], data["ck"], vdd / 2, "rise")
    edges = edges[: int(np.searchsorted(edges, end)) + 1]
    if edges.size < 3:
        raise ValueError(f"{edges.size} clock edges, at least 3 needed")
    # The clock edge moves by a few ps with the code, so offsets are taken from a straight line
    # fitted to the edges, which keeps the sweep's steps even.
    period = float(np.median(np.diff(edges)))
    count = np.round((edges - edges[0]) / period)
    slope, intercept = np.polyfit(count, edges, 1)
    grid = intercept + slope * count
    changes = {}
    for time, old, new in code_changes(data, vdd):
        if time >= end - GUARD:
            continue
        index = int(np.searchsorted(edges, time + BEFORE, side="right")) - 1
        if index < 0:
            raise ValueError(f"code change at {time * 1e9:.4f} ns before the first clock edge")
        if index in changes:
            raise ValueError(f"two code changes at the clock edge at {edges[index] * 1e9:.4f} ns")
        changes[index] = (float(time - grid[index]), old, new)

    result = []
    for index, edge in enumerate(edges):
        sample = (edges[index + 1] if index + 1 < edges.size else edge + period) - SAMPLE_LEAD
        if sample > min(end - GUARD, data["time"][-1]):
            break
        taps, decided = selected(data, sample, vdd)
        present = code_at(data, edge, vdd)
        offset, old, new = changes.get(index, (None, present, present))
        result.append({"edge": float(edge), "offset": offset, "old": old, "new": new, "taps": taps,
                       "decided": decided})
    late = [index for index in changes if index >= len(result)]
    if late:
        raise ValueError(f"{len(late)} code changes have no read before the next clock edge")
    return result


# SWEEP

def coverage(offsets, name, step):
    """Raise unless the offsets reach both ends of SPAN with no gap over step."""
    if not offsets:
        raise ValueError(f"no change {name} in the sweep")
    offsets = np.sort(offsets)
    if offsets[0] > SPAN[0] + TOLERANCE or offsets[-1] < SPAN[1] - TOLERANCE:
        raise ValueError(f"change {name} swept from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps, "
                         f"short of {SPAN[0] * 1e12:.0f} to {SPAN[1] * 1e12:.0f} ps")
    gap = float(np.max(np.diff(offsets))) if offsets.size > 1 else np.inf
    if gap > step + TOLERANCE:
        raise ValueError(f"change {name} has a {gap * 1e12:.1f} ps gap in its sweep, more than {step * 1e12:.0f} ps")


def figures(results):
    """race_count, sweep_steps, partial_writes and window_close_ps from the writes."""
    swept = [write for write in results if write["offset"] is not None]
    unknown = sorted({(write["old"], write["new"]) for write in swept} - set(TRANSITIONS))
    if unknown:
        raise ValueError(f"code changes outside the sweep's list: {unknown}")
    races = [write for write in results if not write["decided"] or len(write["taps"]) != 1]
    for write in results:
        kept = ~(write["old"] ^ write["new"]) & 63
        if write not in races and (write["taps"][0] ^ write["old"]) & kept:
            raise ValueError(f"the write at {write['edge'] * 1e9:.4f} ns selects tap {write['taps'][0]}, "
                             f"which is not made of the bits of {write['old']} and {write['new']}")

    closes = []
    for transition in TRANSITIONS:
        own = [write for write in swept if (write["old"], write["new"]) == transition]
        coverage([write["offset"] for write in own], f"{transition[0]} -> {transition[1]}", 2 * STEP)
        taken = [write["offset"] for write in own if write["decided"] and write["taps"] == [transition[1]]]
        if not taken:
            raise ValueError(f"change {transition[0]} -> {transition[1]} was never written")
        closes.append(max(taken))

    coverage([write["offset"] for write in swept], "of either direction", STEP)

    partial = [write for write in swept if write not in races and write["taps"][0] not in (write["old"], write["new"])]
    return {"race_count": len(races), "sweep_steps": len(swept), "partial_writes": len(partial),
            "window_close_ps": min(closes) * 1e12}


# CASES

def case_start(data, vdd):
    """Time at which the deck moves the code from the sweep to the cases."""
    rises = crossings(data["time"], data["case"], vdd / 2, "rise") if np.any(data["case"] > vdd / 2) else []
    if len(rises) != 1:
        raise ValueError(f"the case switch rises {len(rises)} times, once expected")
    return float(rises[0])


def glitches(data, vdd, start, period):
    """glitch_count, case_changes and shortest_pulse_ps of the mux output over the cases.

    The count takes every high or low time shorter than PULSE_SHARE of the period, and every gap
    between rising edges that differs from the period by more than SLIP_SHARE of it (an edge missing,
    extra or moved; a designed tap change moves an edge by less).
    The cases are scored from half a period before their first change, after the entry to ENTRY.
    """
    changes = [change for change in code_changes(data, vdd) if change[0] >= start - GUARD]
    if not changes or changes[0][2] != ENTRY:
        raise ValueError(f"the cases do not start at code {ENTRY}")
    found = [(old, new) for _, old, new in changes[1:]]
    if found != CASES:
        raise ValueError(f"tap changes {found}, not the cases {CASES}")

    begin = changes[1][0] - period / 2
    rises = crossings(data["time"], data["mux_out"], vdd / 2, "rise")
    rises = rises[rises > begin]
    if rises.size < len(CASES) + 2:
        raise ValueError(f"{rises.size} mux output rising edges over the cases, at least {len(CASES) + 2} expected")
    pulses = np.concatenate(pulse_widths(data["time"], data["mux_out"], vdd / 2, begin, data["time"][-1]))
    short = int(np.count_nonzero(pulses < PULSE_SHARE * period))
    misplaced = int(np.count_nonzero(np.abs(np.diff(rises) - period) > SLIP_SHARE * period))
    return {"glitch_count": short + misplaced, "case_changes": len(found), "shortest_pulse_ps": float(pulses.min()) * 1e12}


# FINE SELECTS

def thermometer(code):
    """Fine select levels for a code: select i is high while the code is above i."""
    return [int(code > index) for index in range(len(SELECTS))]


def fine_changes(data, vdd, start, period):
    """(time, old, new) of the fine code changes of the cases, checked against the deck's list."""
    changes = code_changes(data, vdd, FINE)
    early = [change for change in changes if change[0] < start - GUARD]
    if early:
        raise ValueError(f"the fine code changes at {early[0][0] * 1e9:.4f} ns, before the cases")
    if changes[0][2] != FINE_ENTRY:
        raise ValueError(f"the cases do not start at fine code {FINE_ENTRY}")
    found = [(old, new) for _, old, new in changes[1:]]
    if found != FINE_CASES:
        raise ValueError(f"fine code changes {found}, not the cases {FINE_CASES}")
    if data["time"][-1] < changes[-1][0] + period:
        raise ValueError("the run ends less than a period after the last fine code change")
    return changes


def select_faults(data, vdd, changes):
    """Every fine select that moves other than monotonically over the fine code changes given.

    Between a change and the next one (or the end of the run) a select whose old and new levels
    differ must cross mid-supply exactly once, and any other select never. Each further crossing is
    extra. The selects are read SAMPLE_LEAD before every change and at the end of the run, and one
    that is not within DECIDED of the rail of the code it should hold is wrong.
    """
    time = data["time"]
    ends = [change[0] for change in changes[1:]] + [time[-1]]
    reads = [changes[0][0] - SAMPLE_LEAD] + [end - SAMPLE_LEAD for end in ends[:-1]] + [time[-1]]
    holds = [changes[0][1]] + [new for _, _, new in changes]

    faults = []
    for number, (read, code) in enumerate(zip(reads, holds)):
        for index, (name, expected) in enumerate(zip(SELECTS, thermometer(code))):
            level = float(np.interp(read, time, data[name])) / vdd
            if (level > 1 - DECIDED) if expected else (level < DECIDED):
                continue
            change = changes[number - 1] if number else None
            faults.append({"old": change[1] if change else None, "new": code, "select": index, "extra": 0,
                           "wrong": 1, "span": 0.0})

    for (begin, old, new), end in zip(changes, ends):
        first = int(np.searchsorted(time, begin, side="right")) - 1
        last = int(np.searchsorted(time, end, side="right")) - 1
        for index, (name, before, after) in enumerate(zip(SELECTS, thermometer(old), thermometer(new))):
            values = data[name][first:last + 1]
            high = values >= vdd / 2
            steps = np.flatnonzero(high[:-1] != high[1:])
            extra = steps.size - int(before != after)
            if extra <= 0:
                continue
            fraction = (vdd / 2 - values[steps]) / (values[steps + 1] - values[steps])
            times = time[first + steps] + fraction * (time[first + steps + 1] - time[first + steps])
            faults.append({"old": old, "new": new, "select": index, "extra": extra, "wrong": 0,
                           "span": float(times[-1] - times[0])})
    return faults


def fine_glitches(data, vdd, start, period):
    """fine_select_glitch, fine_glitch_ps and fine_changes over the cases.

    The count adds every extra crossing and every wrong read of select_faults, and fine_glitch_ps is
    the longest time from a select's first crossing to its last one between two changes.
    """
    changes = fine_changes(data, vdd, start, period)
    faults = select_faults(data, vdd, changes)
    return {"fine_select_glitch": sum(fault["extra"] + fault["wrong"] for fault in faults),
            "fine_glitch_ps": max([fault["span"] for fault in faults], default=0.0) * 1e12,
            "fine_changes": len(changes) - 1}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = folder / FILE
    try:
        data = read_wrdata(path, COLUMNS)
        start = case_start(data, vdd)
        swept = writes(data, vdd, start)
        period = float(np.median(np.diff([write["edge"] for write in swept])))
        results = {"reset_tap": reset_tap(data, vdd), **figures(swept), **glitches(data, vdd, start, period),
                   **fine_glitches(data, vdd, start, period)}
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"code_reg_post: {error}", file=sys.stderr)
        sys.exit(1)
