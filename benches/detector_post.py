#!/usr/bin/env python3
"""Offset and aperture of the phase detector from the detector bench's two vernier sweeps."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measurement.measure import crossings  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402

SWEEPS = ("detector_up.txt", "detector_down.txt")
COLUMNS = ["clk", "d", "early"]
RESOLVED = 0.2       # a decision is resolved within this share of the supply from a rail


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


def offset_aperture(sweeps):
    """Middle and width of the skew range over which some sweep's decision is not fixed by the skew."""
    if not sweeps:
        raise ValueError("no sweep")
    ranges = [flip_range(samples) for samples in sweeps]
    low = min(low for low, _ in ranges)
    high = max(high for _, high in ranges)
    return (low + high) / 2, high - low


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    sweeps = []
    for name in SWEEPS:
        try:
            sweeps.append(decisions(read_wrdata(folder / name, COLUMNS), vdd))
            flip_range(sweeps[-1])
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
    offset, aperture = offset_aperture(sweeps)
    flips = [sum(flip_range(samples)) / 2 for samples in sweeps]
    print(f"offset_ps = {offset * 1e12:.4g}")
    print(f"aperture_ps = {aperture * 1e12:.4g}")
    print(f"flip_up_ps = {flips[0] * 1e12:.4g}")
    print(f"flip_down_ps = {flips[1] * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"detector_post: {error}", file=sys.stderr)
        sys.exit(1)
