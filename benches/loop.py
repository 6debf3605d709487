#!/usr/bin/env python3
"""Closed loop of DISTAL on transistors with the logic in d_cosim, at one corner."""

import os
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import decks, measure, simulate, waveform  # noqa: E402

ROOT = simulate.ROOT
PERIOD = 2.5e-9
LOGIC_FILES = ["benches/loop_top.sv", "rtl/distal_logic.sv", "rtl/distal_ctrl.sv", "rtl/tap_decode.sv"]
WINDOW = (32, 59)           # lock codes that the band search accepts
START_ERROR = 150e-12       # preset distance from lock, early
LOCK_COUNT = 4
WORD = 64


def characterise(corner, folder, band):
    """Tap delays, master-to-replica offset and fine step of one band, from the line bench."""
    text = simulate.deck("master line at a fixed code", corner, decks.line_bench(PERIOD, band, 32, corner.vdd, cycles=11))
    simulate.run(text, folder, f"line_band{band}", minutes=20)
    data = waveform.read_wrdata(folder / "line.txt")
    time, half = data["time"], corner.vdd / 2

    def rises(node):
        return measure.crossings(time, data[f"v({node})"], half, "rise")

    # The first edges run slow while the plates of the unused band capacitors pump up, and a
    # pulse can die on the way down the line. Each cell is therefore timed on its last edge,
    # from the edge of the tap before it that caused it.
    taps = [0.0]
    previous = rises("ck_in")
    for index in range(1, decks.TAPS):
        current = rises(f"t{index}")
        cause = previous[previous < current[-1]][-1]
        taps.append(taps[-1] + current[-1] - cause)
        previous = current
    taps = numpy.array(taps)
    master, replica = rises("xmaster.m_out"), rises("xmaster.r_out")
    wrapped = measure.skew(replica[-1:], master, PERIOD)[0]
    offset = (wrapped - taps[32] + PERIOD / 2) % PERIOD - PERIOD / 2
    light, heavy = rises("fine_light"), rises("fine_heavy")
    step = (heavy[-1] - light[-1]) / 16
    return taps, offset, step


def lock_code(taps, offset, step, fine):
    """Coarse code whose delay at this fine code is closest to one period."""
    delay = taps + offset + fine * step
    return int(numpy.argmin(abs(delay - PERIOD))), delay


def preset(corner, folder):
    """Band, preset codes and K for a start about 150 ps early of lock."""
    band = 0
    for _ in range(3):
        taps, offset, step = characterise(corner, folder, band)
        code, _ = lock_code(taps, offset, step, 0)
        if code < WINDOW[0] and band > 0:
            band -= 1
        elif code > WINDOW[1] and band < 3:
            band += 1
        else:
            break
    else:
        raise simulate.SimulationError("no band puts one period inside the search window")

    coarse_step = (taps[WINDOW[1]] - taps[WINDOW[0]]) / (WINDOW[1] - WINDOW[0])
    k = coarse_step / step
    target = PERIOD - START_ERROR
    delay = taps[:, None] + offset + numpy.arange(32)[None, :] * step
    delay[delay > target] = -1
    coarse, fine = numpy.unravel_index(numpy.argmax(delay), delay.shape)
    return {"band": band, "coarse": int(coarse), "fine": int(fine), "kcal": int(round(k * 64)), "step": step,
            "coarse_step": coarse_step, "predicted_error": delay[coarse, fine] - PERIOD}


def compile_logic(folder, settings):
    parameters = {"Band": settings["band"], "Coarse": settings["coarse"], "Fine": settings["fine"],
                  "Kcal": settings["kcal"], "LockCnt": LOCK_COUNT, "Word": WORD}
    command = ["iverilog", "-g2012", "-o", str(folder / "loop_top")]
    command += [f"-Ploop_top.{name}={value}" for name, value in parameters.items()]
    command += [str(ROOT / path) for path in LOGIC_FILES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise simulate.SimulationError(f"iverilog failed: {done.stderr.strip()}")


def read_log(path):
    """Logic clock edges from the run log: time (s), script step, locked, lost, channel codes."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 15:
            raise ValueError(f"{path}:{number}: expected 15 fields, got {len(fields)}")
        rows.append((float(fields[0]) * 1e-12, int(fields[1]), fields[6] + fields[7] + fields[8],
                     fields[9] + fields[10] + fields[11], fields[13] == "1", fields[14] == "1"))
    if not rows:
        raise ValueError(f"{path} is empty")
    return rows


def first_time(rows, test):
    return next((row[0] for row in rows if test(row)), None)


def figures(corner, folder, settings):
    data = waveform.read_wrdata(folder / "loop.txt")
    log = read_log(folder / "logic.log")
    time, half = data["time"], corner.vdd / 2

    def rises(node):
        return measure.crossings(time, data[f"v({node})"], half, "rise")

    replica, master = rises("xdut.xmaster.r_out"), rises("xdut.xmaster.m_out")
    error = measure.skew(replica, master, PERIOD)
    results = {}

    released = first_time(log, lambda row: row[1] >= 8)
    if released is None:
        raise simulate.SimulationError("the register script never released the loop")
    before = replica < released
    results["start_error_ps"] = abs(error[before][-1]) * 1e12

    lock_edges = measure.crossings(time, data["v(locked)"], half, "rise")
    lost_edges = measure.crossings(time, data["v(lost)"], half, "rise")
    locked_at_end = data["v(locked)"][-1] > half
    word_time = first_time(log, lambda row: row[1] >= 9)
    end = time[-1]
    settled = False
    if len(lock_edges) and locked_at_end and not len(lost_edges) and word_time is not None:
        window = (replica > lock_edges[0]) & (replica < word_time)
        settled = window.sum() >= 4 and abs(error[window].mean()) < 2 * settings["step"] + 5e-12
    results["locked"] = int(bool(settled))

    if word_time is not None and data["v(done)"][-1] > half:
        output, reference = rises("ck_out"), rises("xdut.ck_in")
        word0 = (lock_edges[0] + 4 * PERIOD, word_time)
        word1 = (end - 12 * PERIOD, end)

        def window_edges(edges, span):
            return edges[(edges > span[0]) & (edges < span[1])]

        shifts = [measure.phase_shift(window_edges(reference, span), window_edges(output, span), PERIOD)
                  for span in (word0, word1)]
        results["quarter_error_ps"] = measure.shift_error(shifts[0], shifts[1], PERIOD, 0.25) * 1e12
        results["period_jitter_pp_ps"] = max(measure.period_jitter_pp(window_edges(output, span))
                                             for span in (word0, word1)) * 1e12
        first, last = window_edges(output, word0)[[0, -1]]
        results["power_mw"] = measure.average_power(time, data["vdd#branch"], corner.vdd, first, last) * 1e3
    return results, error, replica, lock_edges


def plot(folder, corner, error, replica, lock_edges, settings):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(replica * 1e9, error * 1e12, ".-", markersize=3, linewidth=0.8, label="master - replica edge")
    for edge in lock_edges[:1]:
        axis.axvline(edge * 1e9, color="green", linestyle="--", linewidth=0.8, label="locked asserted")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(f"Loop run at {corner.name}, 400 MHz, band {settings['band']}, transistors (schematic)")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "lock_transient.png")


def main():
    corner = simulate.Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    settings = preset(corner, folder)
    print(f"preset: band {settings['band']}, coarse {settings['coarse']}, fine {settings['fine']}, "
          f"K {settings['kcal'] / 64:.2f}, fine step {settings['step'] * 1e12:.2f} ps, "
          f"predicted error {settings['predicted_error'] * 1e12:.0f} ps")

    compile_logic(folder, settings)
    stop = 160 * PERIOD
    text = simulate.deck("DISTAL closed loop at 400 MHz", corner,
                         decks.loop_bench(PERIOD, corner.vdd, "loop_top", stop))
    output, cost = simulate.run(text, folder, "loop", minutes=90)
    print(f"loop run: {cost.timepoints} time points in {cost.seconds:.0f} s, "
          f"{cost.seconds_per_point * 1e3:.1f} ms a point")

    results, error, replica, lock_edges = figures(corner, folder, settings)
    plot(folder, corner, error, replica, lock_edges, settings)
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
