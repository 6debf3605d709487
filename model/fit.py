"""Fit of the edge model's line parameters to the fit's own block decks at one corner.

The coarse deck (benches/fit_coarse.sp) runs a chain of coarse cells in each band from a
receiver, with the loads of ck_in and of every tap. The path deck (benches/fit_path.sp) runs the
master and replica paths, each from its own receiver through a 3-cell chain, the tap mux and the
fine line into pd, over ten reference cycles. The master takes tap 0 (the receiver's edge) and
mux positions 21, 42 and 63 (tap 3 of its chain, a coarse cell's edge) at input duties of 40 and
60%, while the replica stays at tap 0. The deck runs band 0 with every fine cell light, then band
1 with every cell heavy. The model's figures come from these as follows.

- taps_ps[band, n] is the coarse deck's tap n less ck_in, plus the mux excess of a coarse edge
  at position n over the receiver's edge at tap 0. Taps above 24 continue at the cell delay of
  taps 8 to 24. The excess is the master path from tap 3 at a coarse position less the master
  path at tap 0, in the same run. It is measured at positions 21, 42 and 63, linear between them
  and held below 21. The model thus takes every tap's edge to be a coarse edge of its band that
  arrives n cells after ck_in, and the mux to pass it as it passes tap 3's edge.
- offset_ps is the master path less the replica at tap 0 in the first run, each from its own ck.
- replica_ps is the replica from ck to pd clk in the first run, so the model's reference edge is
  ck_in and ck_ctl is taken to change with it. fine_base_ps is the replica's fine line, mux output
  to pd, and cal_ps its change from all light to all heavy.
- fine_ps[f] is the delay of f heavy fine cells over f light ones, read at the fine line's stage f
  in the second run against the first, slot by slot, the mean over both paths.
- high_fine_ps is the change of the master's high time at tap 0 between the runs, a heavy cell.
  The high times at positions 21, 42 and 63, at both duties and in both bands, are taken back to
  code 0 with it and carried from 3 cells to n cells with the coarse deck's growth a cell. One
  least-squares line in n a band, with a base shared by the bands, then gives high_base_ps and
  high_cell_ps. The slope holds the mux's growth with position as well as the coarse cells'.
- detector_offset_ps and aperture_ps come from pd's decisions over both runs against the skew of
  its inputs at their pins, with the sign turned, since that skew is d less clk and the model's
  lead is clk less d. decision_delay_ps is the median time from a clk edge to a change of early.
"""

import re
import resource

import numpy

from measurement import simulate
from measurement.measure import crossings
from measurement.waveform import read_wrdata
from model.edge import BANDS, FINE_CELLS, FINE_CODES, TAPS, LineParameters

# COARSE DECK
COARSE_FILE = "fit_coarse.txt"
COARSE_TAPS = 24                  # taps read in each chain; cell 25 is tap 24's load
CELL_TAPS = (8, 24)               # taps whose slope gives the cell delay

# PATH DECK
PATH_FILES = tuple(f"fit_path_b{band}.txt" for band in range(BANDS))
PERIOD_PS = 2500.0
POSITIONS = (0, 21, 42, 63, 0, 21, 42, 63, 0, 0)
DUTIES = ((0.4,) * 5 + (0.6,) * 5, (0.4,) * 10)          # by band
CHAIN_CELLS = 3                   # the chain tap that feeds positions 21, 42 and 63
HIGH_SLOTS = (1, 2, 3, 5, 6, 7)   # coarse slots
STEADY_DUTY = 0.4
RESOLVED = 0.2                    # share of the supply from a rail that counts as decided
PATH_NODES = ["ck_m", "ck_r", "t3_m", "t3_r", "mux_m", "mux_r", "out_m", "out_r", "early"]
STAGES = [f"xfine_{side}.stage{cell}" for side in "mr" for cell in range(1, FINE_CELLS + 1)]

# In a coarse slot the master's source leads by tap 3 less ck and by this guess of the mux excess, a
# line in the band's cell delay through this release's figures at tt, ss and ff, so that its edge
# meets the replica's at pd. It only places the decisions.
EXCESS_GUESS = ((-0.27, 0.0), (0.135, -15.2))   # (ps a ps of cell delay, ps) by band

# STEP LIMITS
# From the convergence check of each deck on its own figures (halving moves each by less than a
# tenth of its margin, and the master-to-replica delay at a lock code by less than 2 ps).
STEP_LIMITS = {"fit_coarse": "2.5p", "fit_path": "10p"}


# EDGES

def edges(data, name, level, direction, count):
    """The first count crossings of a vector in ps, failing with fewer."""
    try:
        found = crossings(data["time"], data[name], level, direction)
    except ValueError:
        found = numpy.array([])
    if found.size < count:
        raise ValueError(f"{name}: {found.size} {direction} crossings, {count} needed")
    return found[:count] * 1e12


def slope(taps, values):
    return float(numpy.polyfit(taps, values, 1)[0])


# COARSE DECK

def coarse_run(data, vdd):
    """Rise and fall of each tap after tap 0 on the second pulse, in ps, {band: {"rise", "fall"}}."""
    level = vdd / 2
    runs = {}
    for band in range(BANDS):
        names = [f"band{band}_{tap}" for tap in range(COARSE_TAPS + 1)]
        rise = numpy.array([edges(data, name, level, "rise", 2)[1] for name in names])
        fall = numpy.array([edges(data, name, level, "fall", 2)[1] for name in names])
        if not numpy.all(fall > rise):
            raise ValueError(f"band {band}: a tap falls before it rises on the second pulse")
        rise, fall = rise - rise[0], fall - fall[0]
        if not numpy.all(numpy.diff(rise) > 0):
            raise ValueError(f"band {band}: tap delays do not rise along the chain (first fall after tap "
                             f"{int(numpy.argmin(numpy.diff(rise) > 0))})")
        runs[band] = {"rise": rise, "fall": fall}
    return runs


def fit_coarse(runs):
    """Tap n less ck_in for every tap, the rising cell delay and the high-time growth a cell, by band."""
    taps = numpy.arange(CELL_TAPS[0], CELL_TAPS[1] + 1)
    chain = numpy.zeros((BANDS, TAPS))
    cell, growth, mean_cell = numpy.zeros(BANDS), numpy.zeros(BANDS), numpy.zeros(BANDS)
    for band in range(BANDS):
        rise, fall = runs[band]["rise"], runs[band]["fall"]
        cell[band] = slope(taps, rise[taps])
        growth[band] = slope(taps, fall[taps]) - cell[band]
        mean_cell[band] = (cell[band] + slope(taps, fall[taps])) / 2
        chain[band, :COARSE_TAPS + 1] = rise
        chain[band, COARSE_TAPS + 1:] = rise[-1] + cell[band] * numpy.arange(1, TAPS - COARSE_TAPS)
    return {"chain": chain, "cell": cell, "growth": growth, "mean_cell": mean_cell}


# PATH DECK

def path_run(data, vdd, band):
    """Edges of one run of the path deck in ps, a slot each, and pd's decisions against its input skew."""
    level = vdd / 2
    slots = len(POSITIONS)
    rise = {name: edges(data, name, level, "rise", slots) for name in PATH_NODES[:-1] + STAGES}
    fall = {"out_m": edges(data, "out_m", level, "fall", max(HIGH_SLOTS) + 1)}
    for name in PATH_NODES[:-1] + STAGES:
        found = crossings(data["time"], data[name], level, "rise").size
        if found != slots:
            raise ValueError(f"{name}: {found} rising edges, {slots} expected, one a slot")
    for slot in HIGH_SLOTS:
        if not rise["out_m"][slot] < fall["out_m"][slot] < rise["out_m"][slot + 1]:
            raise ValueError(f"out_m: slot {slot} has no fall between its rise and the next")

    # DECISIONS
    time, early = data["time"], data["early"]
    decisions = []
    for slot in range(slots):
        clk = rise["out_r"][slot]
        read = (clk + PERIOD_PS / 2) * 1e-12
        if read > time[-1]:
            raise ValueError(f"the run ends before the decision of slot {slot} is read")
        share = numpy.interp(read, time, early) / vdd
        decision = 1 if share > 1 - RESOLVED else 0 if share < RESOLVED else None
        decisions.append((float(rise["out_m"][slot] - clk), decision, DUTIES[band][slot]))
    high = early >= level
    index = numpy.flatnonzero(high[1:] != high[:-1])
    changes = (time[index] + (level - early[index]) / (early[index + 1] - early[index])
               * (time[index + 1] - time[index])) * 1e12
    delays = [float(change - rise["out_r"][rise["out_r"] < change][-1]) for change in changes
              if numpy.any(rise["out_r"] < change)]
    return {"rise": rise, "fall": fall, "duties": DUTIES[band], "decisions": decisions, "decision_delays": delays}


def flip_range(samples):
    """Skews (d less clk) between which pd's decisions flip from early to late."""
    ordered = sorted(samples, key=lambda sample: sample[0])
    first_other = next((i for i, (_, decision, *_) in enumerate(ordered) if decision != 1), None)
    last_other = next((i for i in reversed(range(len(ordered))) if ordered[i][1] != 0), None)
    if first_other is None or last_other is None or first_other == 0 or last_other == len(ordered) - 1:
        raise ValueError("the decision does not flip from early to late inside the skews read")
    return ordered[first_other - 1][0], ordered[last_other + 1][0]


def excess(values, positions):
    """Mux excess at every tap from its values at the measured positions, held below the first."""
    return numpy.interp(numpy.arange(TAPS), positions, values)


def steady(run, slot):
    """A slot at 40% after a 40% pulse.

    Delays are read in these alone. At ss a rising edge passes the fine line early when the low time
    before it is short, and in this deck that low time follows another position's pulse.
    """
    return all(duty == STEADY_DUTY for duty in run["duties"][max(slot - 1, 0):slot + 1])


def fit_path(runs, coarse):
    """Line terms from {band: path_run} and fit_coarse(); returns (parameters, checks), in ps."""
    light, heavy = runs[0], runs[1]
    measured = sorted(set(POSITIONS) - {0})
    every = range(len(POSITIONS))
    both = [slot for slot in every if steady(light, slot) and steady(heavy, slot)]

    def delay(run, side, slot, start="ck", end="out"):
        return run["rise"][f"{end}_{side}"][slot] - run["rise"][f"{start}_{side}"][slot]

    def mean(values):
        return float(numpy.mean(list(values)))

    def tap0(run, condition=steady):
        return [slot for slot in every if not POSITIONS[slot] and condition(run, slot)]

    # MUX EXCESS AND TAPS
    def excesses(run, condition):
        reference = mean(delay(run, "m", slot) for slot in tap0(run))
        return [mean(delay(run, "m", slot, "t3") for slot in HIGH_SLOTS
                     if POSITIONS[slot] == position and condition(run, slot)) - reference for position in measured]

    excess_by_band = numpy.array([excesses(run, steady) for run in runs.values()])
    taps = coarse["chain"].copy()
    for band in range(BANDS):
        taps[band, 1:] += excess(excess_by_band[band], measured)[1:]
    faster = numpy.array(excesses(light, lambda run, slot: not steady(run, slot))) - excess_by_band[0]

    # OFFSET, REPLICA AND FINE LINE
    offsets = [mean(delay(run, "m", slot) - delay(run, "r", slot) for slot in tap0(run)) for run in (light, heavy)]
    after_tap0 = tap0(light, lambda run, slot: not steady(run, slot) and not POSITIONS[slot - 1])
    offset_high_duty = mean(delay(light, "m", slot) - delay(light, "r", slot) for slot in after_tap0)
    replica = mean(delay(light, "r", slot) for slot in every)
    fine_base = mean(delay(light, "r", slot, "mux") for slot in every)
    cal = mean(delay(heavy, "r", slot, "mux") - delay(light, "r", slot, "mux") for slot in both)

    def stage(run, side, cell, slot):
        return run["rise"][f"xfine_{side}.stage{cell}"][slot] - run["rise"][f"mux_{side}"][slot]

    heavy_over = {side: numpy.array([mean(stage(heavy, side, cell, slot) - stage(light, side, cell, slot)
                                          for slot in both) for cell in range(1, FINE_CELLS + 1)])
                  for side in "mr"}
    steps = (heavy_over["m"] + heavy_over["r"]) / 2
    fine = numpy.concatenate(([0.0], steps[:FINE_CODES - 1]))
    codes = numpy.arange(FINE_CODES)
    straight = numpy.polyval(numpy.polyfit(codes, fine, 1), codes)

    # HIGH TIME
    # The second run's fine cells are all heavy, which widens the pulse, so its high times are taken
    # back to code 0 by the change of tap 0's high time between the runs.
    def high(run, slot):
        return run["fall"]["out_m"][slot] - run["rise"]["out_m"][slot] - run["duties"][slot] * PERIOD_PS

    tap0_both = [slot for slot in both if not POSITIONS[slot]]
    high_fine = mean(high(heavy, slot) - high(light, slot) for slot in tap0_both) / FINE_CELLS
    rows, values = [], []
    for band, run in runs.items():
        for slot in HIGH_SLOTS:
            position = POSITIONS[slot]
            rows.append([1.0] + [position * (band == other) for other in range(BANDS)])
            values.append(high(run, slot) + (position - CHAIN_CELLS) * coarse["growth"][band]
                          - (run is heavy) * FINE_CELLS * high_fine)
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(values), rcond=None)
    residuals = numpy.array(values) - numpy.array(rows) @ solution

    # DETECTOR
    samples = [sample for run in runs.values() for sample in run["decisions"]]
    flip = flip_range(samples)
    by_duty = {}
    for duty in sorted({sample[2] for sample in samples}):
        try:
            by_duty[round(duty * 100)] = flip_range([sample for sample in samples if sample[2] == duty])
        except ValueError as error:
            by_duty[round(duty * 100)] = str(error)
    delays = [value for run in runs.values() for value in run["decision_delays"]]
    if not delays:
        raise ValueError("early never changes, so its delay after clk is unknown")

    parameters = {"taps_ps": taps, "fine_ps": fine, "cal_ps": cal, "offset_ps": offsets[0], "replica_ps": replica,
                  "high_base_ps": float(solution[0]), "high_cell_ps": solution[1:],
                  "detector_offset_ps": -(flip[0] + flip[1]) / 2, "aperture_ps": flip[1] - flip[0],
                  "fine_base_ps": fine_base, "decision_delay_ps": float(numpy.median(delays)),
                  "high_fine_ps": high_fine}
    checks = {"cell_ps": coarse["cell"], "cell_mean_ps": coarse["mean_cell"],
              "band_ratio": coarse["mean_cell"][1] / coarse["mean_cell"][0], "coarse_growth_ps": coarse["growth"],
              "mux_excess_ps": excess_by_band, "excess_at_60_less_40_ps": faster,
              "offset_heavy_ps": offsets[1], "offset_at_60_ps": offset_high_duty,
              "fine_step_16_ps": fine[16] / 16, f"fine_{FINE_CELLS}_ps": fine[-1],
              "fine_nonlinearity_ps": numpy.abs(fine - straight).max(),
              "fine_sides_ps": numpy.abs(heavy_over["m"] - heavy_over["r"]).max(),
              "high_residual_ps": numpy.abs(residuals).max(),
              "tap0_high_less_base_ps": mean(high(light, slot) for slot in tap0_both) - solution[0],
              "flip_ps": flip, "flip_by_duty_ps": by_duty, "decisions": len(samples),
              "decision_delay_range_ps": (min(delays), max(delays))}
    return parameters, checks


# BOTH DECKS

def fit_folder(folder, vdd, source):
    """Parameters from the decks' wrdata files in folder; returns (parameters, checks)."""
    try:
        coarse = fit_coarse(coarse_run(read_wrdata(folder / COARSE_FILE), vdd))
    except ValueError as error:
        raise ValueError(f"{COARSE_FILE}: {error}") from None
    runs = {}
    for band, name in enumerate(PATH_FILES):
        try:
            runs[band] = path_run(read_wrdata(folder / name, PATH_NODES + STAGES), vdd, band)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
    parameters, checks = fit_path(runs, coarse)
    return LineParameters(**parameters, source=source), checks


def advances(folder, vdd):
    """Master source lead of the path deck's coarse slots in each band, from the coarse deck, in s."""
    coarse = fit_coarse(coarse_run(read_wrdata(folder / COARSE_FILE), vdd))
    leads = {}
    for band, (per_cell, base) in enumerate(EXCESS_GUESS):
        lead = coarse["chain"][band, CHAIN_CELLS] + per_cell * coarse["cell"][band] + base
        leads[f"advance{band}"] = f"{lead * 1e-3:.4f}n"
    return leads


def deck_cost(output):
    """Time points of every transient in an ngspice log and its peak size in MB."""
    points = [int(value) for value in re.findall(r"Transient timepoints\s*=\s*(\d+)", output)]
    sizes = [float(value) for value in re.findall(r"Maximum ngspice program size\s*=\s*([0-9.]+)", output)]
    if not points or not sizes:
        raise ValueError("the log has no transient accounting (rusage all)")
    return {"points": sum(points), "peak_mb": round(max(sizes))}


def run_deck(corner, folder, deck, parameters, minutes):
    """Run one deck of benches/ at the corner; return its CPU seconds, time points and peak size."""
    text = simulate.deck_file(f"benches/{deck}.sp", corner, parameters)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output, _ = simulate.run(text, folder, deck, minutes=minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    try:
        return {"cpu_s": round(seconds, 1), **deck_cost(output)}
    except ValueError as error:
        raise simulate.SimulationError(f"{deck}: {error}") from None


def measure(corner, folder, minutes=20, steps=None):
    """Run the coarse and path decks at the corner in folder, then fit them."""
    steps = {**STEP_LIMITS, **(steps or {})}
    costs = {"fit_coarse": run_deck(corner, folder, "fit_coarse", {"max_step": steps["fit_coarse"]}, minutes)}
    leads = advances(folder, corner.vdd)
    costs["fit_path"] = run_deck(corner, folder, "fit_path", {"max_step": steps["fit_path"], **leads}, minutes)
    parameters, checks = fit_folder(folder, corner.vdd, f"fit_coarse and fit_path at {corner.name}, schematic")
    checks["deck_costs"] = costs
    return parameters, checks


def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, numpy.ndarray)):
        return [rounded(item) for item in value]
    if isinstance(value, (str, int)) or value is None:
        return value
    return round(float(value), 2)


def summary(parameters, checks=None):
    """Fitted figures, a line each, for the bench's log."""
    p = parameters
    lines = [f"fitted line ({p.source})"]
    for band in range(BANDS):
        cell = (p.taps_ps[band, 60] - p.taps_ps[band, 20]) / 40
        lines.append(f"  band {band}: tap 20 {p.taps_ps[band, 20]:.1f} ps, tap 60 {p.taps_ps[band, 60]:.1f} ps, "
                     f"cell {cell:.2f} ps (K {cell / p.fine_ps[1]:.2f}), high time {p.high_cell_ps[band]:+.2f} ps "
                     f"a tap")
    lines.append(f"  fine step {p.fine_ps[1]:.2f} ps, code {FINE_CELLS} {p.fine_ps[-1]:.1f} ps, cal {p.cal_ps:.1f} ps, "
                 f"offset {p.offset_ps:+.1f} ps, replica {p.replica_ps:.1f} ps, fine line at code 0 "
                 f"{p.fine_base_ps:.1f} ps")
    lines.append(f"  high time base {p.high_base_ps:+.1f} ps, {p.high_fine_ps:+.2f} ps a heavy fine cell, detector "
                 f"offset {p.detector_offset_ps:+.2f} ps, aperture {p.aperture_ps:.2f} ps, decision delay "
                 f"{p.decision_delay_ps:.1f} ps")
    for name, value in (checks or {}).items():
        lines.append(f"  {name}: {rounded(value)}")
    return "\n".join(lines)


def main(argv=None):
    """Write the fitted line of one corner from a folder that holds the fit decks' data files."""
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("folder", type=Path, help=f"folder with {COARSE_FILE} and {', '.join(PATH_FILES)}")
    parser.add_argument("vdd", type=float, help="supply of the corner the decks ran at, in volts")
    parser.add_argument("source", help="the runs the data come from, kept in the file")
    parser.add_argument("output", type=Path, help="JSON file to write")
    args = parser.parse_args(argv)
    parameters, checks = fit_folder(args.folder, args.vdd, f"generated by python3 -m model.fit from {args.source}")
    parameters.to_json(args.output)
    print(summary(parameters, checks))


if __name__ == "__main__":
    main()
