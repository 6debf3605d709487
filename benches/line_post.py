#!/usr/bin/env python3
"""Band ranges, band overlap, high time and rise-fall difference from the line bench's edge data."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measurement.measure import crossings  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402

BANDS = (0, 1, 2, 3)
DUTIES = (40, 60)
FIRST_TAP, LAST_TAP = 20, 60       # the coarse window that the band search uses
PATHS = ("master_n20", "master_n60", "replica", "replica_cal", "fine16")
COLUMNS = ["ck_in"] + [f"t{tap}" for tap in range(1, 64)] + list(PATHS)


def file_name(band, duty):
    return f"line_b{band}_d{duty}.txt"


# ONE RUN

def _edges(data, name, level, count):
    """First count rising crossings of a vector that starts low, and all its falling crossings."""
    values = data[name]
    if values[0] >= level:
        raise ValueError(f"{name} starts high")
    rises = crossings(data["time"], values, level, "rise")
    if rises.size < count:
        raise ValueError(f"{name}: {rises.size} rising edges, {count} needed")
    return rises[:count], crossings(data["time"], values, level, "fall")


def measure_run(data, vdd, duty):
    """Delays over the replica, high times and cell delays of one band at one input duty."""
    level = vdd / 2
    edges = {}
    for name in ["ck_in"] + [f"t{tap}" for tap in range(1, 64)] + list(PATHS):
        edges[name] = _edges(data, name, level, 2)

    ck_in = edges["ck_in"][0]
    period = ck_in[1] - ck_in[0]
    if not period > 0:
        raise ValueError("ck_in: rising edges out of order")

    # DELAYS OVER THE REPLICA
    replica = edges["replica"][0]
    over = {name: edges[name][0] - replica for name in ("master_n20", "master_n60", "replica_cal", "fine16")}
    for name in ("master_n20", "master_n60"):
        if not np.all(over[name] > 0):
            raise ValueError(f"{name} does not follow the replica")

    # FIRST EDGE AGAINST THE SECOND
    shifts = [abs(values[1] - values[0]) for values in over.values()]
    shifts += [abs((edges[f"t{tap}"][0][1] - ck_in[1]) - (edges[f"t{tap}"][0][0] - ck_in[0])) for tap in range(1, 64)]

    # HIGH TIME AT EACH END
    # The run's period is not the lock period of either end, so each high time is moved to that
    # end's lock period by the change of the input's high time, duty x (lock period - run period).
    high = {}
    for name, code in (("master_n20", 20), ("master_n60", 60)):
        rise = edges[name][0][0]
        falls = edges[name][1][edges[name][1] > rise]
        if falls.size == 0:
            raise ValueError(f"{name}: no falling edge after the first rise")
        lock_period = float(np.mean(over[name]))
        high_time = falls[0] - rise + duty / 100 * (lock_period - period)
        high[code] = (high_time, high_time / lock_period)

    # CELL DELAYS IN THE WINDOW
    first, last = f"t{FIRST_TAP}", f"t{LAST_TAP}"
    cells = LAST_TAP - FIRST_TAP
    rise_cell = (edges[last][0][0] - edges[first][0][0]) / cells
    fall_first = edges[first][1][edges[first][1] > edges[first][0][0]]
    fall_last = edges[last][1][edges[last][1] > edges[last][0][0]]
    if fall_first.size == 0 or fall_last.size == 0:
        raise ValueError(f"{first} or {last}: no falling edge after the first rise")
    fall_cell = (fall_last[0] - fall_first[0]) / cells

    return {
        "period": period,
        "d20": float(np.mean(over["master_n20"])),
        "d60": float(np.mean(over["master_n60"])),
        "cal": float(np.mean(over["replica_cal"])),
        "fine16": float(np.mean(over["fine16"])),
        "first_edge": float(max(shifts)),
        "high": high,
        "rise_cell": rise_cell,
        "fall_cell": fall_cell,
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


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def figures(runs_by_band):
    """Printed figures from {band: {duty: run}}."""
    ranges = [band_range(list(runs_by_band[band].values())) for band in BANDS]
    result = {
        "f_high_mhz": max(high for _, high in ranges) / 1e6,
        "f_low_mhz": min(low for low, _ in ranges) / 1e6,
        "overlap_pct": overlap_pct(ranges),
        "first_edge_ps": max(run["first_edge"] for runs in runs_by_band.values() for run in runs.values()) * 1e12,
    }
    for band, (low, high) in zip(BANDS, ranges):
        runs = runs_by_band[band]
        prefix = f"band{band}"
        result[f"{prefix}_f_low_mhz"] = low / 1e6
        result[f"{prefix}_f_high_mhz"] = high / 1e6
        result[f"{prefix}_cell_ps"] = np.mean([(run["rise_cell"] + run["fall_cell"]) / 2 for run in runs.values()]) * 1e12
        result[f"{prefix}_rise_fall_ps"] = worst_signed(run["rise_cell"] - run["fall_cell"] for run in runs.values()) * 1e12
        for duty, run in runs.items():
            for code, (high_time, share) in run["high"].items():
                result[f"{prefix}_h_n{code}_d{duty}_ps"] = high_time * 1e12
                result[f"{prefix}_h_n{code}_d{duty}_pct"] = share * 100
    every = [run for runs in runs_by_band.values() for run in runs.values()]
    result["fine16_ps"] = np.mean([run["fine16"] for run in every]) * 1e12
    result["cal_ps"] = np.mean([run["cal"] for run in every]) * 1e12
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
