#!/usr/bin/env python3
"""Resettle of the DISTAL master loop after a 5% reference period step, on transistors and in the edge model."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import cocotb
import numpy
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measurement import measure, simulate, waveform  # noqa: E402
from model.edge import FINE_CELLS  # noqa: E402

PERIOD = 2.5e-9
STEP = 0.05                 # the period gets 5% shorter
FIRST_EDGE = 200e-12
RESET_PERIODS = 3.5          # rst_n rises between reference edges 3 and 4
START_TIME = 30e-9          # first register write, at the next logic clock edge
LOCK_COUNT = 2
PRESET_STEPS = 2            # preset this many fine steps early of lock
TRACK_MARGIN = 16           # reference edges from the model's entry into tracking to the step
WINDOW = (20, 59)           # lock codes that the band search accepts
HOLD_EDGES = 32             # master edges that must follow the resettle
MEDIAN_EDGES = 8            # master edges in the running median of the error: two logic cycles
CYCLE_EDGES = 4             # master edges in a logic cycle
HOLD_CYCLES = 8             # logic cycles the run goes on after the second reversal that follows the step
MAX_CYCLES = 160            # logic cycles after the step before the run gives up
DECK = "benches/settle.sp"


class BenchError(RuntimeError):
    pass


# TIMING OF THE STEP

def step_timing(edges, period=PERIOD, step=STEP, first=FIRST_EDGE):
    """Reference source parameters for a period step after the given number of edges."""
    after = period * (1 - step)
    last = first + edges * period
    return {"period": period, "period_after": after, "first_edge": first, "after_edge": last + after,
            "switch_time": last + 0.75 * after, "reset_end": first + RESET_PERIODS * period}


# MEASUREMENT

def first_short_period(reference_edges, period_before, period_after):
    """Time of the first reference edge that ends a period nearer period_after than period_before."""
    edges = numpy.asarray(reference_edges, dtype=float)
    periods = measure.periods(edges)
    short = numpy.flatnonzero(numpy.abs(periods - period_after) < numpy.abs(periods - period_before))
    if not short.size:
        raise ValueError("no reference period near the stepped period")
    first = short[0]
    if not numpy.all(numpy.abs(periods[first:] - period_after) < numpy.abs(periods[first:] - period_before)):
        raise ValueError("the reference period steps back after the step")
    return float(edges[first + 1])


def edge_errors(master_edges, replica_edges, period):
    """Master edge less the nearest replica edge, for each master edge."""
    return -measure.skew(master_edges, replica_edges, period)


def running_median(values, width=MEDIAN_EDGES):
    """Median of width values about each value, from width // 2 before it to (width - 1) // 2 after it
    (fewer at the ends). An even width takes the mean of the middle two."""
    values = numpy.asarray(values, dtype=float)
    before, after = width // 2, (width - 1) // 2
    return numpy.array([numpy.median(values[max(0, index - before):index + after + 1]) for index in range(values.size)])


def resettle_time(step_time, times, errors, tolerance, hold):
    """Time from step_time to the first edge whose running median error comes back within tolerance.

    The error must have left the band after the step, and the median must then stay within it for a
    whole logic cycle (four edges). The median of two logic cycles' edges passes over an excursion of
    up to three edges and over a ripple with the logic clock's period. From that edge on, at least
    hold edges must follow, and the median must stay within twice the tolerance, the dither of one
    step either side of lock; otherwise the loop has not resettled and this fails.
    """
    times = numpy.asarray(times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise ValueError("times and errors differ in shape")
    if not numpy.all(numpy.isfinite(times)) or not numpy.all(numpy.isfinite(errors)):
        raise ValueError("non-finite edge time or error")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be above zero, got {tolerance:g}")
    after = times >= step_time
    times, errors = times[after], errors[after]
    if not times.size:
        raise ValueError("no edge after the step")
    median = numpy.abs(running_median(errors))
    outside = numpy.flatnonzero(median > tolerance)
    if not outside.size:
        raise ValueError("the error never left the band after the step")
    inside = median[outside[0]:] <= tolerance
    # back in the band for a whole logic cycle, the shortest time a master code holds
    cycle = numpy.convolve(inside, numpy.ones(CYCLE_EDGES, dtype=int), mode="valid") == CYCLE_EDGES
    back = numpy.flatnonzero(cycle)
    if not back.size:
        raise ValueError("the error never came back within the band for a logic cycle")
    settled = outside[0] + back[0]
    if times.size - settled < hold:
        raise ValueError(f"{times.size - settled} edges followed the resettle, {hold} needed")
    if (median[settled:] > 2 * tolerance).any():
        raise ValueError("the error left twice the band after resettling")
    return float(times[settled] - step_time)


def error_pct(model, transistors):
    """Distance of the model from the transistors, as a share of the transistor figure."""
    if not transistors > 0:
        raise ValueError(f"transistor resettle time must be above zero, got {transistors:g}")
    return abs(model - transistors) / transistors * 100


def clock_phase(reference_edges, clock_edges, settle_time):
    """Index of each reference edge that a logic clock edge after settle_time follows, modulo 4."""
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    clock_edges = numpy.asarray(clock_edges, dtype=float)
    clock_edges = clock_edges[clock_edges > settle_time]
    if not clock_edges.size:
        raise ValueError("no logic clock edge")
    index = numpy.searchsorted(reference_edges, clock_edges) - 1
    if (index < 0).any():
        raise ValueError("a logic clock edge comes before every reference edge")
    return sorted(set((index % 4).tolist()))


def high_before(step_time, time, signal, half):
    """True when signal rose before step_time and is still high there."""
    high = numpy.asarray(signal) > half
    index = numpy.searchsorted(time, step_time)
    return bool(index < len(high) and high[index] and high[:index].any())


# PRESET FROM THE FIT

def fine_step_ps(parameters):
    """Mean fine step of the master fine line."""
    return float(parameters.fine_ps[-1] / (len(parameters.fine_ps) - 1))


def preset(parameters, period_ps):
    """Band, codes about PRESET_STEPS fine steps early of lock, and K of that band."""
    step = fine_step_ps(parameters)
    target = period_ps - PRESET_STEPS * step
    for band in range(len(parameters.taps_ps)):
        coarse = numpy.arange(WINDOW[0], WINDOW[1] + 1)
        fine = numpy.rint((target - parameters.offset_ps - parameters.taps_ps[band, coarse]) / step)
        inside = (fine >= 0) & (fine <= FINE_CELLS)
        if inside.any():
            break
    else:
        raise BenchError(f"no band puts {period_ps:.0f} ps inside the coarse window {WINDOW}")
    # fine code 16, one acquisition step of 4 below the top, so that acquisition needs no carry
    choice = numpy.flatnonzero(inside)[numpy.argmin(abs(fine[inside] - 16))]
    coarse_step = (parameters.taps_ps[band, WINDOW[1]] - parameters.taps_ps[band, WINDOW[0]]) / (WINDOW[1] - WINDOW[0])
    return {"band": int(band), "coarse": int(coarse[choice]), "fine": int(fine[choice]),
            "kcal": int(round(coarse_step / step * 64)), "step_ps": step,
            "preset_error_ps": parameters.delay_ps(band, int(coarse[choice]), int(fine[choice])) - period_ps}


# MODEL RUN

def model_run(folder, parameters_file, settings, step_edges, name):
    """The logic in Icarus around the fitted edge model, with the register sequence of the transistor run."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    build = folder / name
    build.mkdir(parents=True, exist_ok=True)
    timing = step_timing(step_edges) if step_edges else None
    stop = (timing["switch_time"] if timing else FIRST_EDGE + 400 * PERIOD) + (MAX_CYCLES + 4) * 4 * PERIOD
    config = {"parameters": str(Path(parameters_file).resolve()), "timing": timing, "stop_time": stop,
              "result": str(build / "result.json")}
    (build / "config.json").write_text(json.dumps(config, indent=1))
    (build / "result.json").unlink(missing_ok=True)
    parameters = {"Band": settings["band"], "Coarse": settings["coarse"], "Fine": settings["fine"],
                  "Kcal": settings["kcal"], "LockCnt": LOCK_COUNT, "HoldCycles": HOLD_CYCLES,
                  "MaxCycles": MAX_CYCLES, "StepNs": (timing["switch_time"] if timing else 1.0) * 1e9,
                  "StartNs": settings.get("start_time", START_TIME) * 1e9}
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "benches/settle_top.sv"] + sorted((ROOT / "rtl").glob("*.sv")),
                     hdl_toplevel="settle_top", build_dir=build, parameters=parameters, timescale=("1ns", "1ps"),
                     always=True, log_file=build / "build.log")
        runner.test(hdl_toplevel="settle_top", test_module="settle", build_dir=build, test_dir=build, seed=1,
                    extra_env={"DISTAL_SETTLE": str(build / "config.json"),
                               "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)])},
                    results_xml=str(build / "results.xml"), log_file=build / "test.log")
    except (Exception, SystemExit) as error:
        raise BenchError(f"model run failed: {error!r}; see {build}") from None
    result = build / "result.json"
    if not result.is_file():
        raise BenchError(f"model run wrote no result; see {build / 'test.log'}")
    return json.loads(result.read_text())


# The deck holds reset over reference edges 0 to 3, so that div4 clears on its clock, and
# both dividers then raise the logic clock on the second edge after reset, edge 5.
MODEL_RESET_PS = round((FIRST_EDGE + RESET_PERIODS * PERIOD) * 1e12)
CLOCK_PHASE = 1


@cocotb.test()
async def settle_model(dut):
    from closed_loop import ClosedLoop, bits
    from model.edge import LineParameters

    config = json.loads(Path(os.environ["DISTAL_SETTLE"]).read_text())
    parameters = LineParameters.from_json(config["parameters"])
    timing = config["timing"]
    period_ps = PERIOD * 1e12

    # REFERENCE AND RESET
    # Edges fall on the transistor run's times, first_edge + k T. Edges 0 to 3 come during
    # reset.
    dut.rst_n.value = 1
    await Timer(100, unit="ps")
    dut.rst_n.value = 0
    loop = ClosedLoop(dut, parameters, period_ps)
    await Timer(round(FIRST_EDGE * 1e12) - 100, unit="ps")
    loop.start()

    references, master = [], []
    original = loop.model.reference_edge

    def recording(time_ps, *args, **kwargs):
        made = original(time_ps, *args, **kwargs)
        references.append(time_ps)
        latest = master[-1] if master else -math.inf
        master.extend(edge for edge, _ in loop.model.master_edges if edge > latest)
        return made

    loop.model.reference_edge = recording
    await Timer(MODEL_RESET_PS - round(FIRST_EDGE * 1e12), unit="ps")
    dut.rst_n.value = 1

    # PERIOD STEP
    async def step():
        last_ps = (timing["after_edge"] - timing["period_after"]) * 1e12
        await Timer(round(last_ps - period_ps / 2 - get_sim_time("ps")), unit="ps")
        loop.set_period(timing["period_after"] * 1e12)

    if timing:
        cocotb.start_soon(step())

    # RUN UNTIL DONE
    clocks = []
    while get_sim_time("ps") < config["stop_time"] * 1e12:
        await RisingEdge(dut.clk)
        await ReadOnly()
        clocks.append([get_sim_time("ps"), bits(dut.locked, "locked"), bits(dut.lost, "lost"),
                       bits(dut.tracking, "tracking")])
        if bits(dut.done, "done") or (not timing and clocks[-1][3]):
            break
    loop.kill()

    result = {"references_ps": references, "master_ps": master, "replica_ps": parameters.replica_ps,
              "clocks": clocks}
    Path(config["result"]).write_text(json.dumps(result))


def model_resettle(result, timing, tolerance):
    """Step time and resettle time of a model run, in seconds."""
    references = numpy.array(result["references_ps"]) * 1e-12
    master = numpy.array(result["master_ps"]) * 1e-12
    replica = references + result["replica_ps"] * 1e-12
    clocks = numpy.array(result["clocks"], dtype=float)
    step_time = first_short_period(references, timing["period"], timing["period_after"])
    if not high_before(step_time, clocks[:, 0] * 1e-12, clocks[:, 3], 0.5):
        raise BenchError("the model was not tracking at the period step")
    if clocks[:, 2].any():
        raise BenchError("lost was set in the model run")
    errors = edge_errors(master, replica, timing["period_after"])
    return step_time, resettle_time(step_time, master, errors, tolerance, HOLD_EDGES)


# TRANSISTOR RUN

def compile_logic(folder, settings, step_time):
    parameters = {"Band": settings["band"], "Coarse": settings["coarse"], "Fine": settings["fine"],
                  "Kcal": settings["kcal"], "LockCnt": LOCK_COUNT, "StepNs": step_time * 1e9,
                  "StartNs": settings.get("start_time", START_TIME) * 1e9, "HoldCycles": HOLD_CYCLES,
                  "MaxCycles": MAX_CYCLES}
    command = ["iverilog", "-g2012", "-o", str(folder / "settle_top"), "-s", "settle_top"]
    command += [f"-Psettle_top.{name}={value}" for name, value in parameters.items()]
    command += [str(ROOT / "benches/settle_top.sv")] + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")


def transistor_run(corner, folder, settings, minutes=600):
    """Master loop on transistors with the logic in d_cosim: preset, acquisition, step and resettle."""
    timing = step_timing(settings["step_edges"])
    stop = timing["switch_time"] + (MAX_CYCLES + 4) * 4 * timing["period_after"]
    compile_logic(folder, settings, timing["switch_time"])
    parameters = {name: f"{value:.9g}" for name, value in (timing | {"stop_time": stop}).items()}
    text = simulate.deck_file(DECK, corner, parameters)
    output, cost = simulate.run(text, folder, "settle", minutes=minutes)
    print(f"transistor run: {cost.timepoints} time points in {cost.seconds:.0f} s, "
          f"{cost.seconds_per_point * 1e3:.1f} ms a point")

    data = waveform.read_wrdata(folder / "settle.txt")
    time, half = data["time"], corner.vdd / 2

    def rises(node):
        return measure.crossings(time, data[f"v({node})"], half, "rise")

    reference = rises("ck_in")
    phase = clock_phase(reference, rises("ck_ctl"), FIRST_EDGE + (RESET_PERIODS + 0.5) * timing["period"])
    if phase != [CLOCK_PHASE]:
        raise BenchError(f"the logic clock follows reference edges {phase} modulo 4, the model's follows {CLOCK_PHASE}")
    step_time = first_short_period(reference, timing["period"], timing["period_after"])
    if not high_before(step_time, time, data["v(tracking)"], half):
        raise BenchError("the loop was not tracking at the period step")
    if (data["v(lost)"] > half).any():
        raise BenchError("lost was set during the run")
    master, replica = rises("xmaster.m_out"), rises("xmaster.r_out")
    errors = edge_errors(master, replica, timing["period_after"])
    return {"step_time": step_time, "times": master, "errors": errors, "cost": cost}


# MAIN

def main():
    from model import fit

    corner = simulate.Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/settle")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # FIT AND PRESET
    parameters, checks = fit.measure(corner, folder)
    parameters_file = folder / "line_fit.json"
    parameters.to_json(parameters_file)
    print(fit.summary(parameters, checks))
    settings = preset(parameters, PERIOD * 1e12)
    tolerance = settings["step_ps"] * 1e-12
    print(f"preset: band {settings['band']}, ({settings['coarse']}, {settings['fine']}), K {settings['kcal'] / 64:.3f}, "
          f"{settings['preset_error_ps']:+.1f} ps from lock, fine step {settings['step_ps']:.2f} ps")

    # MODEL
    lock = model_run(folder, parameters_file, settings, None, "model_track")
    tracking = [clock[0] for clock in lock["clocks"] if clock[3]]
    if not tracking:
        raise BenchError("the model did not reach tracking from the preset")
    step_edges = math.ceil((tracking[0] * 1e-12 - FIRST_EDGE) / PERIOD) + TRACK_MARGIN
    timing = step_timing(step_edges)
    model = model_run(folder, parameters_file, settings, step_edges, "model_step")
    _, model_time = model_resettle(model, timing, tolerance)
    print(f"model run: tracking at {tracking[0] / 1e3:.1f} ns, step after reference edge {step_edges}, "
          f"resettled {model_time * 1e9:.1f} ns after the step")

    # TRANSISTORS
    run = transistor_run(corner, folder, settings | {"step_edges": step_edges})
    transistor_time = resettle_time(run["step_time"], run["times"], run["errors"], tolerance, HOLD_EDGES)

    print(f"resettle_transistor_ns = {transistor_time * 1e9:.2f}")
    print(f"resettle_model_ns = {model_time * 1e9:.2f}")
    print(f"resettle_error_pct = {error_pct(model_time, transistor_time):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, simulate.SimulationError, ValueError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
