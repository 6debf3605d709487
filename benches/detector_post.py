#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measurement.measure import crossings  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402

DUTIES = (40, 60)
COLUMNS = ["clk", "d", "early"]
RESOLVED = 0.2       # a decision is resolved within this share of the supply from a rail


def file_name(duty):
    return f"detector_d{duty}.txt"


# DECISIONS

def decisions(data, vdd):
    """Skew (d rise less clk rise) and decision of every clk edge: 1 early, 0 late, None unresolved."""
    time = data["time"]
    clk = crossings(time, data["clk"], vdd / 2, "rise")
    d = crossings(time, data["d"], vdd / 2, "rise")
    if clk.size < 3:
        raise ValueError(f"{clk.size} clk edges, at least 3 needed")
    period = float(np.median(np.diff(clk)))

    samples = []
    for edge in clk:
        read = edge + period / 2
        if read > time[-1]:
            break
        nearest = d[np.argmin(np.abs(d - edge))]
        if abs(nearest - edge) > period / 4:
            continue
        level = np.interp(read, time, data["early"]) / vdd
        decision = 1 if level > 1 - RESOLVED else 0 if level < RESOLVED else None
        samples.append((float(nearest - edge), decision))
    if not samples:
        raise ValueError("no clk edge with a d edge beside it")
    return samples


def clk_low_time(data, vdd):
    """Shortest low time of clk at the detector, from each fall to the next rise."""
    time = data["time"]
    rises = crossings(time, data["clk"], vdd / 2, "rise")
    falls = crossings(time, data["clk"], vdd / 2, "fall")
    lows = [rises[rises > fall][0] - fall for fall in falls if np.any(rises > fall)]
    if not lows:
        raise ValueError("clk: no low time between a fall and a rise")
    return min(lows)


# SWEEPS

def split_sweep(samples):
    """The rising and falling halves of a sweep that walks d late and back, split at its latest d edge."""
    turn = int(np.argmax([skew for skew, _ in samples]))
    if turn == 0 or turn == len(samples) - 1:
        raise ValueError("the sweep does not walk d late and back")
    return samples[:turn + 1], samples[turn:]


def flip_range(samples):
    """Skews of one sweep between which its decision flips.

    Every sample below the range reads early and every sample above it reads late, so the range
    spans the two determined samples either side of the flip and is at least one sweep step wide.
    """
    ordered = sorted(samples, key=lambda sample: sample[0])
    first_other = next((i for i, (_, decision) in enumerate(ordered) if decision != 1), None)
    last_other = next((i for i in reversed(range(len(ordered))) if ordered[i][1] != 0), None)
    if first_other is None:
        raise ValueError("every decision reads early, so the flip is beyond the sweep")
    if last_other is None:
        raise ValueError("every decision reads late, so the flip is beyond the sweep")
    if first_other == 0:
        raise ValueError("the earliest d edge does not read early: flip beyond the sweep or decision inverted")
    if last_other == len(ordered) - 1:
        raise ValueError("the latest d edge does not read late: flip beyond the sweep or decision inverted")
    return ordered[first_other - 1][0], ordered[last_other + 1][0]


def offset_aperture(ranges):
    """Middle and width of the skew range over which some sweep's decision is not fixed by the skew."""
    if not ranges:
        raise ValueError("no sweep")
    low = min(low for low, _ in ranges)
    high = max(high for _, high in ranges)
    return (low + high) / 2, high - low


def measure_run(data, vdd):
    """Offset, aperture, the flip of each direction and clk's low time at one input duty."""
    rising, falling = split_sweep(decisions(data, vdd))
    ranges = {}
    for name, half in (("up", rising), ("down", falling)):
        try:
            ranges[name] = flip_range(half)
        except ValueError as error:
            raise ValueError(f"sweep {name}: {error}") from None
    offset, aperture = offset_aperture(list(ranges.values()))
    return {
        "offset": offset,
        "aperture": aperture,
        "flip_up": sum(ranges["up"]) / 2,
        "flip_down": sum(ranges["down"]) / 2,
        "clk_low": clk_low_time(data, vdd),
    }


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def figures(runs):
    """Printed figures from {duty: run}: the worst offset and aperture over the duties, then each duty's own."""
    result = {
        "offset_ps": worst_signed(run["offset"] for run in runs.values()) * 1e12,
        "aperture_ps": max(run["aperture"] for run in runs.values()) * 1e12,
    }
    for duty, run in sorted(runs.items()):
        for name in ("offset", "aperture", "flip_up", "flip_down", "clk_low"):
            result[f"{name}_d{duty}_ps"] = run[name] * 1e12
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = {}
    for duty in DUTIES:
        path = folder / file_name(duty)
        try:
            runs[duty] = measure_run(read_wrdata(path, COLUMNS), vdd)
        except ValueError as error:
            raise ValueError(f"{path.name}: {error}") from None
    for name, value in figures(runs).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"detector_post: {error}", file=sys.stderr)
        sys.exit(1)
