"""Fit of the edge model's line parameters to the line and detector decks at one corner.

The line deck runs each band at its own period with the master path at n = 20 and fine 0,
a channel path at n = 60 and fine 0, a channel path at tap 0 and fine 16, the replica, and a
copy of the replica with cal high, from input duties of 40 and 60%. The detector deck sweeps
d across clk through two fine lines at code 0. From these:

- taps_ps is each tap's second rising edge less that of ck_in, the mean over the two duties.
- offset_ps is the master path at n = 20 in band 0 less the replica and less taps_ps[0, 20].
  The same difference is a few ps larger in the heavier bands, because the mux passes a tap's
  edge faster or slower with the band, so taps 1 to 63 of each heavier band carry that
  band's excess. The master path at n = 20 then matches the deck in every band, and tap 0
  (ck_in itself, from the receiver) keeps band 0's offset.
- replica_ps is the replica's edge less ck_in's, so the model's reference edge is ck_in and
  ck_ctl is taken to change with it.
- The decks give no fine code but 16 and all heavy (32 cells), so the fine line is taken as
  linear, fine_ps[f] = f s, with s the least-squares slope through code 0 of the code-16 delay
  (the channel path at tap 0 less the replica, also at tap 0) and the all-heavy delay.
  cal_ps is the all-heavy delay itself.
- high_cell_ps[band] is the growth of a tap's high time per cell over taps 20 to 60, and
  high_base_ps is the master path's high time at n = 20 less duty x period and less 20 cells
  of that growth, the mean over bands and duties.
- detector_offset_ps and aperture_ps are the detector deck's flip point and aperture, with
  the sign turned, since the deck's skew is d less clk and the model's lead is clk less d.
- fine_base_ps is the detector deck's fine line at code 0 from its 50 ohm source to pd, and
  decision_delay_ps the median time from a clk edge to a change of early.
"""

import re

import numpy

from measurement import simulate
from measurement.measure import crossings
from measurement.waveform import read_wrdata
from model.edge import BANDS, FINE_CODES, FINE_CELLS, TAPS, LineParameters

DUTIES = (40, 60)
BAND_PERIOD_S = 2.5e-9           # band 0's period in the line deck, 1.6 times longer a band
BAND_RATIO = 1.6
PATHS = ("master_n20", "master_n60", "replica", "replica_cal", "fine16")
LINE_COLUMNS = ["ck_in"] + [f"t{tap}" for tap in range(1, TAPS)] + list(PATHS)
HIGH_TAPS = (20, 60)
MASTER_TAP, CHANNEL_TAP, FINE_CODE = 20, 60, 16

SWEEPS = ("detector_up.txt", "detector_down.txt")
DETECTOR_PERIOD_S = 2.5e-9
DETECTOR_SOURCE_S = 1.05e-9      # 50% point of the first clk source edge (delay 1 ns, 100 ps rise)
RESOLVED = 0.2                   # share of the supply from a rail that counts as decided


def line_file(band, duty):
    return f"line_b{band}_d{duty}.txt"


# LINE DECK

def rising(data, name, level, count=2):
    edges = crossings(data["time"], data[name], level, "rise")
    if edges.size < count:
        raise ValueError(f"{name}: {edges.size} rising edges, {count} needed")
    return edges * 1e12


def high_time(data, name, level):
    """Time from the first rising edge of a vector to the falling edge after it, in ps."""
    rise = rising(data, name, level, 1)[0]
    falls = crossings(data["time"], data[name], level, "fall") * 1e12
    falls = falls[falls > rise]
    if not falls.size:
        raise ValueError(f"{name}: no falling edge after the first rise")
    return falls[0] - rise


def line_run(data, vdd, duty_pct):
    """Delays in ps of one band at one input duty, each on the second edge."""
    level = vdd / 2
    ck_in = rising(data, "ck_in", level)
    period = ck_in[1] - ck_in[0]
    taps = numpy.array([0.0] + [rising(data, f"t{tap}", level)[1] - ck_in[1] for tap in range(1, TAPS)])
    if not numpy.all(numpy.diff(taps) > 0):
        raise ValueError(f"tap delays do not rise along the line (first fall after tap "
                         f"{int(numpy.argmin(numpy.diff(taps) > 0))})")
    replica = rising(data, "replica", level)[1]
    over = {name: rising(data, name, level)[1] - replica for name in ("master_n20", "master_n60", "replica_cal",
                                                                      "fine16")}
    tap_high = {tap: high_time(data, f"t{tap}", level) for tap in HIGH_TAPS}
    return {"period": period, "duty": duty_pct / 100, "taps": taps, "replica": replica - ck_in[1], **over,
            "master_high": high_time(data, "master_n20", level), "tap_high": tap_high}


def fit_line(runs):
    """Line terms from {band: {duty: line_run}}; returns a dict of parameters and checks in ps."""
    every = [run for band in runs.values() for run in band.values()]

    def mean(band, value):
        return float(numpy.mean([value(run) for run in runs[band].values()], axis=0))

    offsets = [mean(band, lambda run: run["master_n20"] - run["taps"][MASTER_TAP]) for band in range(BANDS)]
    taps = numpy.array([numpy.mean([run["taps"] for run in runs[band].values()], axis=0) for band in range(BANDS)])
    taps[:, 1:] += numpy.array(offsets)[:, None] - offsets[0]

    channel = [mean(band, lambda run: run["master_n60"] - run["taps"][CHANNEL_TAP]) for band in range(BANDS)]
    cal = float(numpy.mean([run["replica_cal"] for run in every]))
    code16 = float(numpy.mean([run["fine16"] for run in every]))
    step = (FINE_CODE * code16 + FINE_CELLS * cal) / (FINE_CODE ** 2 + FINE_CELLS ** 2)

    cells = HIGH_TAPS[1] - HIGH_TAPS[0]
    high_cell = numpy.array([numpy.mean([(run["tap_high"][HIGH_TAPS[1]] - run["tap_high"][HIGH_TAPS[0]]) / cells
                                         for run in runs[band].values()]) for band in range(BANDS)])
    high_base = {band: {duty: run["master_high"] - run["duty"] * run["period"] - MASTER_TAP * high_cell[band]
                        for duty, run in runs[band].items()} for band in range(BANDS)}
    bases = [value for band in high_base.values() for value in band.values()]

    return {"taps_ps": taps, "fine_ps": step * numpy.arange(FINE_CODES), "cal_ps": cal, "offset_ps": offsets[0],
            "replica_ps": float(numpy.mean([run["replica"] for run in every])),
            "high_base_ps": float(numpy.mean(bases)), "high_cell_ps": high_cell,
            "checks": {"offset_by_band_ps": offsets, "channel_offset_by_band_ps": channel,
                       "step_code16_ps": code16 / FINE_CODE, "step_cal_ps": cal / FINE_CELLS,
                       "high_base_by_band_duty_ps": high_base, "high_base_spread_ps": float(numpy.ptp(bases))}}


# DETECTOR DECK

def sweep(data, vdd):
    """Skews (d less clk, ps) and decisions of one sweep, the fine line's delay, and the clk-to-early delays."""
    time = data["time"]
    clk = crossings(time, data["clk"], vdd / 2, "rise")
    d = crossings(time, data["d"], vdd / 2, "rise")
    if clk.size < 3:
        raise ValueError(f"{clk.size} clk edges, at least 3 needed")
    samples = []
    for edge in clk:
        read = edge + DETECTOR_PERIOD_S / 2
        if read > time[-1]:
            break
        nearest = d[numpy.argmin(numpy.abs(d - edge))]
        level = numpy.interp(read, time, data["early"]) / vdd
        decision = 1 if level > 1 - RESOLVED else 0 if level < RESOLVED else None
        samples.append(((nearest - edge) * 1e12, decision))

    source = DETECTOR_SOURCE_S + DETECTOR_PERIOD_S * numpy.arange(clk.size)
    base = float(numpy.mean(clk - source)) * 1e12
    high = data["early"] >= vdd / 2
    index = numpy.flatnonzero(high[1:] != high[:-1])
    before, after = data["early"][index], data["early"][index + 1]
    changes = time[index] + (vdd / 2 - before) / (after - before) * (time[index + 1] - time[index])
    delays = [(change - clk[clk < change][-1]) * 1e12 for change in changes if numpy.any(clk < change)]
    return samples, base, delays


def flip_range(samples):
    """Skews between which a sweep's decision flips from early to late."""
    ordered = sorted(samples, key=lambda sample: sample[0])
    first_other = next((i for i, (_, decision) in enumerate(ordered) if decision != 1), None)
    last_other = next((i for i in reversed(range(len(ordered))) if ordered[i][1] != 0), None)
    if first_other is None or last_other is None or first_other == 0 or last_other == len(ordered) - 1:
        raise ValueError("the decision does not flip from early to late inside the sweep")
    return ordered[first_other - 1][0], ordered[last_other + 1][0]


def fit_detector(sweeps):
    """Detector terms from [(samples, base, delays)] of the two sweeps."""
    ranges = [flip_range(samples) for samples, _, _ in sweeps]
    low, high = min(low for low, _ in ranges), max(high for _, high in ranges)
    delays = [delay for _, _, values in sweeps for delay in values]
    if not delays:
        raise ValueError("early never changes, so its delay after clk is unknown")
    return {"detector_offset_ps": -(low + high) / 2, "aperture_ps": high - low,
            "fine_base_ps": float(numpy.mean([base for _, base, _ in sweeps])),
            "decision_delay_ps": float(numpy.median(delays))}


# BOTH DECKS

def fit_folder(folder, vdd, source):
    """Parameters from the decks' wrdata files in folder; returns (parameters, checks)."""
    runs = {}
    for band in range(BANDS):
        runs[band] = {}
        for duty in DUTIES:
            path = folder / line_file(band, duty)
            try:
                runs[band][duty] = line_run(read_wrdata(path, LINE_COLUMNS), vdd, duty)
            except ValueError as error:
                raise ValueError(f"{path.name}: {error}") from None
    line = fit_line(runs)
    sweeps = []
    for name in SWEEPS:
        try:
            sweeps.append(sweep(read_wrdata(folder / name, ["clk", "d", "early"]), vdd))
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
    detector = fit_detector(sweeps)
    checks = line.pop("checks")
    return LineParameters(**line, **detector, source=source), checks


def run_deck(corner, folder, deck, minutes):
    """Run one deck of benches/ at the corner; return its analysis seconds."""
    text = simulate.deck_file(f"benches/{deck}.sp", corner)
    try:
        simulate.run(text, folder, deck, minutes=minutes)
    except simulate.SimulationError as error:
        # These decks print rusage time alone, so the runner finds no transient accounting
        # after a clean run. Every other fault stands.
        if not str(error).startswith("no transient accounting"):
            raise
    seconds = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", (folder / f"{deck}.log").read_text())
    if not seconds:
        raise simulate.SimulationError(f"{deck}: no analysis time in its log")
    return sum(float(value) for value in seconds)


def measure(corner, folder, minutes=240):
    """Run the line and detector decks at the corner in folder, then fit them."""
    costs = {deck: run_deck(corner, folder, deck, minutes) for deck in ("line", "detector")}
    parameters, checks = fit_folder(folder, corner.vdd, f"model bench at {corner.name}, schematic")
    checks["analysis_seconds"] = {deck: round(seconds) for deck, seconds in costs.items()}
    return parameters, checks


def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, numpy.ndarray)):
        return [rounded(item) for item in value]
    return round(float(value), 2)


def summary(parameters, checks=None):
    """Fitted figures, a line each, for the bench's log."""
    p = parameters
    lines = [f"fitted line ({p.source})"]
    for band in range(BANDS):
        cell = (p.taps_ps[band, 60] - p.taps_ps[band, 20]) / 40
        lines.append(f"  band {band}: tap 20 {p.taps_ps[band, 20]:.1f} ps, tap 60 {p.taps_ps[band, 60]:.1f} ps, "
                     f"cell {cell:.2f} ps (K {cell / p.fine_ps[1]:.2f}), high time {p.high_cell_ps[band]:+.2f} ps "
                     f"a cell")
    lines.append(f"  fine step {p.fine_ps[1]:.2f} ps, cal {p.cal_ps:.1f} ps, offset {p.offset_ps:+.1f} ps, "
                 f"replica {p.replica_ps:.1f} ps, fine line at code 0 {p.fine_base_ps:.1f} ps")
    lines.append(f"  high time base {p.high_base_ps:+.1f} ps, detector offset {p.detector_offset_ps:+.2f} ps, "
                 f"aperture {p.aperture_ps:.2f} ps, decision delay {p.decision_delay_ps:.1f} ps")
    for name, value in (checks or {}).items():
        lines.append(f"  {name}: {rounded(value)}")
    return "\n".join(lines)


def main(argv=None):
    """Write the fitted line of one corner from a folder that holds the line and detector decks' data."""
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("folder", type=Path, help="folder with line_b*_d*.txt and detector_up/down.txt")
    parser.add_argument("vdd", type=float, help="supply of the corner the decks ran at, in volts")
    parser.add_argument("source", help="the runs the data come from, kept in the file")
    parser.add_argument("output", type=Path, help="JSON file to write")
    args = parser.parse_args(argv)
    parameters, checks = fit_folder(args.folder, args.vdd, f"generated by python3 -m model.fit from {args.source}")
    parameters.to_json(args.output)
    print(summary(parameters, checks))


if __name__ == "__main__":
    main()
