#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measurement.measure import crossings  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402

BANDS = (0, 1)
DUTIES = (40, 60)
FIRST_TAP, LAST_TAP = 20, 60       # the ends of a band
COLUMNS = ["ck_in", f"t{FIRST_TAP}", f"t{LAST_TAP}", "m_out", "r_out", "sel60"]


def file_name(band, duty):
    return f"line_b{band}_d{duty}.txt"


# ONE RUN

def _edges(data, name, level, rises, falls=0):
    """The first rising crossings of a vector that starts low, and the falling crossings after the first rise."""
    time, values = data["time"], data[name]
    if values[0] >= level:
        raise ValueError(f"{name} starts high")
    up = crossings(time, values, level, "rise")
    if up.size < rises:
        raise ValueError(f"{name}: {up.size} rising edges, {rises} needed")
    down = np.array([])
    if falls:
        down = crossings(time, values, level, "fall")
        down = down[down > up[0]]
        if down.size < falls:
            raise ValueError(f"{name}: {down.size} falling edges after the first rise, {falls} needed")
    return up, down


def measure_run(data, vdd, duty):
    """Delays over the replica, high times and cell delays of one band at one input duty.

    The master path passes its first pulse at n = 20 and, after the code move, the same input
    pulse at n = 60, so both ends are timed against the replica's first edge.
    """
    level = vdd / 2
    ck_in, _ = _edges(data, "ck_in", level, 2)
    replica, _ = _edges(data, "r_out", level, 2)
    master, master_fall = _edges(data, "m_out", level, 2, 2)
    first, first_fall = _edges(data, f"t{FIRST_TAP}", level, 2, 1)
    last, last_fall = _edges(data, f"t{LAST_TAP}", level, 1, 1)
    period = ck_in[1] - ck_in[0]

    # CODE MOVE
    # The select of n = 60 must rise after tap 20 has fallen and be high before tap 60 rises.
    select = data["sel60"]
    if np.interp(first_fall[0], data["time"], select) > 0.1 * vdd:
        raise ValueError("sel60 rose before tap 20 fell, so the n = 20 pulse was cut")
    if np.interp(last[0], data["time"], select) < 0.9 * vdd:
        raise ValueError("sel60 was not high when tap 60 rose, so the n = 60 pulse is not the first edge")

    # MASTER PULSES
    if not master[0] < master_fall[0] < master[1] < master_fall[1]:
        raise ValueError("m_out: edges out of order, expected a pulse at n = 20 and then one at n = 60")
    if not replica[0] > ck_in[0]:
        raise ValueError("r_out rises before ck_in")
    delays = {FIRST_TAP: master[0] - replica[0], LAST_TAP: master[1] - replica[0]}
    if not delays[FIRST_TAP] > 0:
        raise ValueError("the master path does not follow the replica")

    # HIGH TIME AT EACH END
    # The run's period is not the lock period of either end, so each high time is moved to that
    # end's lock period by the change of the input's high time, duty x (lock period - run period).
    high = {}
    for index, code in enumerate((FIRST_TAP, LAST_TAP)):
        lock_period = delays[code]
        high_time = master_fall[index] - master[index] + duty / 100 * (lock_period - period)
        high[code] = high_time / lock_period

    # CELLS IN THE WINDOW
    cells = LAST_TAP - FIRST_TAP
    rise_cell = (last[0] - first[0]) / cells
    fall_cell = (last_fall[0] - first_fall[0]) / cells

    # FIRST EDGE AGAINST THE SECOND
    shifts = [(edges[1] - ck_in[1]) - (edges[0] - ck_in[0]) for edges in (replica, first)]

    return {
        "period": period,
        "d20": delays[FIRST_TAP],
        "d60": delays[LAST_TAP],
        "high": high,
        "rise_cell": rise_cell,
        "fall_cell": fall_cell,
        "first_edge": max(abs(shift) for shift in shifts),
    }


# BANDS

def band_range(runs):
    """Frequencies that a band locks, the narrowest range over the runs at every duty."""
    low = 1 / min(run["d60"] for run in runs)
    high = 1 / max(run["d20"] for run in runs)
    if not low < high:
        raise ValueError("band range is empty: n = 60 is not slower than n = 20")
    return low, high


def overlap_pct(ranges):
    """Least overlap of adjacent bands, as a share of the narrower band (negative for a gap)."""
    if len(ranges) < 2:
        raise ValueError("overlap needs two bands or more")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges, ranges[1:]):
        common = min(high_a, high_b) - max(low_a, low_b)
        shares.append(100 * common / min(high_a - low_a, high_b - low_b))
    return min(shares)


def figures(runs_by_band):
    """Printed figures from {band: {duty: run}}."""
    ranges = [band_range(list(runs_by_band[band].values())) for band in BANDS]
    result = {
        "f_low_mhz": min(low for low, _ in ranges) / 1e6,
        "f_high_mhz": max(high for _, high in ranges) / 1e6,
        "overlap_pct": overlap_pct(ranges),
    }
    shares = []
    for band, (low, high) in zip(BANDS, ranges):
        runs = runs_by_band[band]
        prefix = f"band{band}"
        result[f"{prefix}_f_low_mhz"] = low / 1e6
        result[f"{prefix}_f_high_mhz"] = high / 1e6
        result[f"{prefix}_delay_n{FIRST_TAP}_ps"] = max(run["d20"] for run in runs.values()) * 1e12
        result[f"{prefix}_delay_n{LAST_TAP}_ps"] = min(run["d60"] for run in runs.values()) * 1e12
        result[f"{prefix}_cell_ps"] = np.mean([(run["rise_cell"] + run["fall_cell"]) / 2 for run in runs.values()]) * 1e12
        result[f"{prefix}_rise_fall_ps"] = max(abs(run["rise_cell"] - run["fall_cell"]) for run in runs.values()) * 1e12
        for duty, run in sorted(runs.items()):
            for code, share in run["high"].items():
                result[f"{prefix}_high_n{code}_d{duty}_pct"] = share * 100
                shares.append(share * 100)
    result["high_min_pct"] = min(shares)
    result["high_max_pct"] = max(shares)
    result["rise_fall_ps"] = max(result[f"band{band}_rise_fall_ps"] for band in BANDS)
    result["first_edge_ps"] = max(run["first_edge"] for runs in runs_by_band.values() for run in runs.values()) * 1e12
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = {}
    for band in BANDS:
        runs[band] = {}
        for duty in DUTIES:
            path = folder / file_name(band, duty)
            try:
                runs[band][duty] = measure_run(read_wrdata(path, COLUMNS), vdd, duty)
            except ValueError as error:
                raise ValueError(f"{path.name}: {error}") from None
    for name, value in figures(runs).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"line_post: {error}", file=sys.stderr)
        sys.exit(1)
