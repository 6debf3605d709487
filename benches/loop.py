#!/usr/bin/env python3
"""Closed loop of DISTAL on transistors with the logic in d_cosim, at one corner."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.append(str(Path(__file__).resolve().parent))

from measurement import measure, simulate, waveform  # noqa: E402
from model import fit  # noqa: E402

ROOT = simulate.ROOT
# The reference frequency is a parameter of the bench, 400 MHz unless the run sets frequency_mhz.
FREQUENCY_MHZ = float(os.environ.get("SIGNOFF_FREQUENCY_MHZ") or 400)
PERIOD = 1e-6 / FREQUENCY_MHZ
LOGIC_FILES = ["benches/loop_top.sv", "rtl/distal_arith.sv", "rtl/clock_gate.sv", "rtl/distal_logic.sv", "rtl/distal_ctrl.sv",
               "rtl/phase_map.sv"]
WINDOW = (20, 59)           # lock codes that the band search accepts
START_ERROR = 150e-12       # preset distance from lock, early
LOCK_COUNT = 4
WORD = 64
LOAD_PERIODS = 3          # m_load and ch_load high from the start, then low while the codes hold
# Supplies of the transistor deck, one a block type: receiver, div4, coarse line, tap muxes, fine lines,
# holding registers, detector, combiner, and output buffer with the spine.
SUPPLIES = ("rx", "div", "line", "mux", "fine", "reg", "pd", "comb", "buf")


def preset(parameters):
    """Band that the search takes, preset codes about 150 ps early of lock, and K, from the fitted line."""
    period_ps, step_ps = PERIOD * 1e12, parameters.fine_ps[-1] / (len(parameters.fine_ps) - 1)
    for band, taps in enumerate(parameters.taps_ps):
        # A band takes every period from the delay at n = 20 to that at n = 60, both at fine 0.
        if parameters.offset_ps + taps[WINDOW[0]] < period_ps <= parameters.offset_ps + taps[WINDOW[1] + 1]:
            break
    else:
        raise simulate.SimulationError(f"no band of the fitted line takes a period of {period_ps:.0f} ps")

    coarse_step = (taps[WINDOW[1]] - taps[WINDOW[0]]) / (WINDOW[1] - WINDOW[0])
    delay = parameters.offset_ps + taps[:, None] + parameters.fine_ps[None, :]
    delay[delay > period_ps - START_ERROR * 1e12] = -numpy.inf
    coarse, fine = numpy.unravel_index(numpy.argmax(delay), delay.shape)
    return {"band": band, "coarse": int(coarse), "fine": int(fine), "kcal": int(round(coarse_step / step_ps * 64)),
            "step": step_ps * 1e-12, "coarse_step": coarse_step * 1e-12,
            "predicted_error": (delay[coarse, fine] - period_ps) * 1e-12}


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
    """Logic clock edges from the run log: time (s), script step, set and reset codes, locked, lost."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 12:
            raise ValueError(f"{path}:{number}: expected 12 fields, got {len(fields)}")
        try:
            codes = [int(field) for field in fields[1:9]]
        except ValueError:
            raise ValueError(f"{path}:{number}: a code is not a number") from None
        rows.append((float(fields[0]) * 1e-12, codes[0], (codes[4], codes[5]), (codes[6], codes[7]),
                     fields[10] == "1", fields[11] == "1"))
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


def finish(figure, axis, folder, xlabel, title):
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("master - replica edge (ps)")
    axis.set_title(title)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "lock_transient.png")


def plot(folder, corner, error, replica, lock_edges, settings):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(replica * 1e9, error * 1e12, ".-", markersize=3, linewidth=0.8, label="master - replica edge")
    for edge in lock_edges[:1]:
        axis.axvline(edge * 1e9, color="green", linestyle="--", linewidth=0.8, label="locked asserted")
    finish(figure, axis, folder, "time (ns)",
           f"Loop run at {corner.name}, {FREQUENCY_MHZ:g} MHz, band {settings['band']}, transistors (schematic)")


def settling_run(folder, settings, parameters):
    """Closed loop of the logic in Icarus around the edge model fitted at this corner."""
    parameters.to_json(folder / "line_fit.json")
    config = {"period_ps": PERIOD * 1e12, "parameters": str(folder / "line_fit.json"),
              "band": settings["band"], "coarse": settings["coarse"],
              "fine": settings["fine"], "kcal": settings["kcal"], "lock_count": LOCK_COUNT, "word": WORD,
              "clocks": 200, "hold_clocks": 16, "word_clocks": 200, "result": str(folder / "settling.json")}
    (folder / "settling_config.json").write_text(json.dumps(config))
    (folder / "settling.json").unlink(missing_ok=True)
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "settling"
    try:
        runner.build(sources=[ROOT / path for path in LOGIC_FILES[1:]], hdl_toplevel="distal_logic",
                     build_dir=build, timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
        runner.test(hdl_toplevel="distal_logic", test_module="loop_settling", build_dir=build, test_dir=build,
                    seed=1, extra_env={"DISTAL_SETTLING": str(folder / "settling_config.json")},
                    log_file=build / "test.log")
    except (Exception, SystemExit) as error:
        raise simulate.SimulationError(f"settling run failed: {error!r}; see {build}") from None
    if not (folder / "settling.json").is_file():
        raise simulate.SimulationError(f"settling run wrote no result; see {build}/test.log")
    return json.loads((folder / "settling.json").read_text())


def code_bits(coarse, fine):
    """Levels of one path's code nets in the order of code_reg's code ports: c0..5, f0..4."""
    return [(coarse >> k) & 1 for k in range(6)] + [(fine >> k) & 1 for k in range(5)]


def write_walk(path, times, set_codes, reset_codes, vdd, period, until, edge=50e-12):
    """The channel's codes and ch_load for the locked run's filesource, a row before and after each change.

    As in the logic, ch_load is low while the codes change and high for two periods from half a period
    later, so each holding register sees a whole low phase and a rising edge of its path with ch_load
    high. It is high from the start for LOAD_PERIODS periods, so the registers take the first codes
    after reset, and low while the codes hold, as in a steady lock. A last row at until, the run's
    end, holds the last levels:
    past its last row ngspice's filesource drives every output to 0, which once wrote a code with no
    tap into a one-hot holding register at ss and at ff and stopped ck_out, and would now move both
    paths to tap 0.
    """
    if not times or len(times) != len(set_codes) or len(times) != len(reset_codes):
        raise ValueError("the walk needs one set and one reset code at each time")
    if any(later < earlier + 3 * period - edge for earlier, later in zip(times, times[1:])):
        raise ValueError("the walk's changes must lie at least three periods apart")
    codes = [[vdd * bit for bit in code_bits(*set_code) + code_bits(*reset_code)]
             for set_code, reset_code in zip(set_codes, reset_codes)]
    if len(times) > 1 and times[1] - period < LOAD_PERIODS * period:
        raise ValueError("the walk's first change must come after the first codes are taken")
    events = [(LOAD_PERIODS * period, codes[0], 0.0)]
    for time, levels in zip(times[1:], codes[1:]):
        events += [(time, levels, 0.0), (time + period / 2, levels, vdd), (time + 2.5 * period, levels, 0.0)]
    rows, levels, load = [[0.0] + codes[0] + [vdd]], codes[0], vdd
    for time, new_levels, new_load in events:
        rows += [[time] + levels + [load], [time + edge] + new_levels + [new_load]]
        levels, load = new_levels, new_load
    if until <= rows[-1][0]:
        raise ValueError("the walk must end after its last change")
    rows.append([until] + levels + [load])
    Path(path).write_text("".join(" ".join(f"{value:.6g}" for value in row) + "\n" for row in rows))


def locked_run(corner, folder, settings, settling):
    """Ten and more reference cycles on transistors alone, started at the settling run's lock codes."""
    settle_cycles, window = 5, 5
    applied = settling["applied"]
    master = tuple(applied[0]["master"])
    # The first change comes as the first window ends: ch_load falls a period before it, which moves
    # no code, and the holding registers take the new codes half a period after it at the earliest.
    times = [0.0] + [(settle_cycles + window + 3 * index) * PERIOD for index in range(len(applied) - 1)]
    # The last code reaches the output after ch_load (half a period), the holding register's capture
    # on its path's next rising edge (up to a period more) and the edges already inside the path, whose
    # fine line alone is 4.3 ns at ss. At ss the output took the last code 4.4 periods after the change,
    # so the second window starts six periods after it.
    word1_start = times[-1] + 6 * PERIOD
    word1 = (word1_start, word1_start + (window + 1) * PERIOD)
    set_codes = [tuple(step["set"]) for step in applied]
    reset_codes = [tuple(step["reset"]) for step in applied]

    # CODE CHANGES
    # After the second window the set path moves to fine 7 or 8 at its tap, and the reset path to the
    # last fine code below a coarse step. Once both have settled, the set path steps 7 to 8 (or 8 to
    # 7) and back inside a jitter window, and with the step back the reset path crosses to fine 0 at
    # the next tap, nearly the same delay, as a remap does in lock.
    remap_start = word1[1]
    set_tap, set_fine = set_codes[-1]
    reset_tap = reset_codes[-1][0]
    near = 7 if set_fine <= 7 else 8
    below_step = math.ceil(settings["kcal"] / 64) - 1
    set_codes += [(set_tap, near), (set_tap, 15 - near), (set_tap, near)]
    reset_codes += [(reset_tap, below_step), (reset_tap, below_step), (reset_tap + 1, 0)]
    times += [remap_start + offset * PERIOD for offset in (0, 5, 8)]
    remap_window = (remap_start + 5 * PERIOD, remap_start + 13 * PERIOD)
    stop = remap_start + 13.5 * PERIOD

    in_use = max([master[0]] + [code[0] for code in set_codes + reset_codes])
    write_walk(folder / "channel_walk.txt", times, set_codes, reset_codes, corner.vdd, PERIOD, stop + PERIOD)
    parameters = {"period": PERIOD, "band": settings["band"], "m_coarse": master[0], "m_fine": master[1],
                  "groups": (in_use + 1) // 8 + 1, "load_end": LOAD_PERIODS * PERIOD, "stop": stop}
    print(f"code changes: set path ({set_tap}, {set_codes[-4][1]}) to ({set_tap}, {near}), "
          f"({set_tap}, {15 - near}) and back; reset path ({reset_tap}, {below_step}) to ({reset_tap + 1}, 0)")
    text = simulate.deck_file("benches/loop_locked.sp", corner, parameters)
    # About 50 minutes at ff with device bypass off on an idle machine; the bound leaves room for a
    # loaded one, since a CI run at ff with another deck beside it passed 60 minutes.
    output, cost = simulate.run(text, folder, "locked", minutes=120)
    data = waveform.read_wrdata(folder / "locked.txt")
    time, half = data["time"], corner.vdd / 2

    def rises(node):
        return measure.crossings(time, data[f"v({node})"], half, "rise")

    def inside(edges, span):
        return edges[(edges > span[0]) & (edges < span[1])]

    word0 = (settle_cycles * PERIOD, (settle_cycles + window) * PERIOD)
    replica, master_edges = rises("xdut.xmaster.r_out"), rises("xdut.xmaster.m_out")
    error = measure.skew(inside(replica, word0), master_edges, PERIOD)
    decisions = numpy.interp(inside(replica, word0) + PERIOD / 2, time, data["v(early)"]) > half
    output_edges, reference = rises("ck_out"), rises("xdut.ck_in")
    shifts = [measure.phase_shift(inside(reference, span), inside(output_edges, span), PERIOD)
              for span in (word0, word1)]
    first, last = inside(output_edges, word0)[[0, -1]]
    jitter = [measure.period_jitter_pp(inside(output_edges, span)) for span in (word0, word1, remap_window)]
    segments = {"setup": (remap_start, remap_window[0]), "one step": (remap_window[0], times[-1]),
                "step back and crossing": (times[-1], time[-1])}
    share = cost.seconds / len(time)
    for name, span in segments.items():
        points = int(numpy.count_nonzero((time > span[0]) & (time <= span[1])))
        print(f"code change {name}: {points} time points, about {points * share:.0f} s")
    return {"cost": cost, "error": error, "decisions": decisions,
            "quarter_error": measure.shift_error(shifts[0], shifts[1], PERIOD, 0.25),
            "jitter": max(jitter), "remap_jitter": jitter[2],
            "power": {name: measure.average_power(time, data[f"vdd_{name}#branch"], corner.vdd, first, last)
                      for name in SUPPLIES},
            "edge_errors": measure.edge_errors(output_edges, PERIOD, output_edges[0] - PERIOD / 2, stop),
            "least_pulse": measure.least_pulse(time, data["v(ck_out)"], half, PERIOD, output_edges[0], time[-1]),
            "walk_least_pulse": measure.least_pulse(time, data["v(ck_out)"], half, PERIOD, output_edges[0],
                                                    remap_start),
            "remap_least_pulse": measure.least_pulse(time, data["v(ck_out)"], half, PERIOD, remap_start,
                                                     time[-1])}


def plot_settling(folder, corner, settling, transistor_error):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    trace = numpy.array(settling["trace"])
    time = trace[:, 0] * 4 * PERIOD * 1e9
    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    axis.step(time, trace[:, 3], where="post", linewidth=1.0, label="settling run, RTL around the edge model fitted here")
    if settling["lock_clock"] is not None:
        axis.axvline(settling["lock_clock"] * 4 * PERIOD * 1e9, color="green", linestyle="--", linewidth=0.8,
                     label="locked asserted")
    if transistor_error is not None:
        axis.axhline(transistor_error * 1e12, color="red", linestyle=":", linewidth=1.0,
                     label="transistor run at the lock codes")
    finish(figure, axis, folder, "time after release (ns)", f"Settling run at {corner.name}, {FREQUENCY_MHZ:g} MHz: logic in Icarus, model line")


def two_runs(corner, folder, settings, parameters):
    """The specification's two-run form: the settling run and a short transistor run started in lock."""
    settling = settling_run(folder, settings, parameters)
    lock_clock = settling["lock_clock"]
    print(f"settling run: start {settling['start']}, "
          f"{'lock after %d logic cycles' % lock_clock if lock_clock is not None else 'no lock'}, "
          f"channel applications {len(settling['applied'])}")
    results = {"start_error_ps": abs(settling["start_error_ps"])}
    if lock_clock is None or not settling["held"] or not settling["locked_at_end"] or settling["lost_at_end"]:
        results["locked"] = 0
        plot_settling(folder, corner, settling, None)
        return results

    locked = locked_run(corner, folder, settings, settling)
    master = settling["applied"][0]["master"]
    periods = parameters.delay_ps(settings["band"], *master) * 1e-12 / PERIOD
    error = locked["error"].mean()
    early = locked["decisions"].mean()
    right_count = round(periods) == 1
    right_sign = abs(error) < 1e-12 or (error < 0) == (early > 0.5)
    near = abs(error) <= settings["step"] + 5e-12
    print(f"transistor run: {locked['cost'].timepoints} time points in {locked['cost'].seconds:.0f} s, "
          f"master {error * 1e12:.1f} ps from the replica edge, detector early in {early:.0%} of cycles, "
          f"master delay {periods:.3f} periods")
    results["locked"] = int(right_count and right_sign and near)
    plot_settling(folder, corner, settling, error)
    results["quarter_error_ps"] = locked["quarter_error"] * 1e12
    results["period_jitter_pp_ps"] = locked["jitter"] * 1e12
    results["power_mw"] = sum(locked["power"].values()) * 1e3
    for name, power in locked["power"].items():
        results[f"power_{name}_mw"] = power * 1e3
    results["edge_errors"] = locked["edge_errors"]
    results["least_pulse_pct"] = locked["least_pulse"] * 100
    results["walk_least_pulse_pct"] = locked["walk_least_pulse"] * 100
    results["remap_least_pulse_pct"] = locked["remap_least_pulse"] * 100
    results["remap_jitter_pp_ps"] = locked["remap_jitter"] * 1e12
    return results


def whole_loop(corner, folder, settings):
    """The whole loop on transistors with the logic in d_cosim, as one run."""
    compile_logic(folder, settings)
    # Lock comes about 340 reference cycles after the release, once the channel is mapped from a tracked
    # period, and the word window follows it; the logic ends the run earlier through done.
    text = simulate.deck_file("benches/loop_whole.sp", corner, {"period": PERIOD, "stop": 480 * PERIOD})
    output, cost = simulate.run(text, folder, "loop", minutes=600)
    print(f"whole loop: {cost.timepoints} time points in {cost.seconds:.0f} s, "
          f"{cost.seconds_per_point * 1e3:.1f} ms a point")
    results, error, replica, lock_edges = figures(corner, folder, settings)
    plot(folder, corner, error, replica, lock_edges, settings)
    return results


def main():
    corner = simulate.Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    parameters, checks = fit.measure(corner, folder)
    print(fit.summary(parameters, checks))
    settings = preset(parameters)
    print(f"fitted line: band {settings['band']}, coarse step {settings['coarse_step'] * 1e12:.1f} ps, "
          f"fine step {settings['step'] * 1e12:.2f} ps, K {settings['kcal'] / 64:.2f}, "
          f"preset ({settings['coarse']}, {settings['fine']}), predicted error "
          f"{settings['predicted_error'] * 1e12:.0f} ps")

    if os.environ.get("DISTAL_LOOP") == "whole":
        results = whole_loop(corner, folder, settings)
    else:
        results = two_runs(corner, folder, settings, parameters)
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
