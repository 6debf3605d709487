#!/usr/bin/env python3
"""Cold start of the DISTAL logic around the edge model fitted at one corner."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measurement import simulate  # noqa: E402
from model import fit  # noqa: E402
from model.edge import LineParameters  # noqa: E402

ROOT = simulate.ROOT
FREQUENCIES_MHZ = [200.0, 236.0, 300.0, 400.0]
SEEDS = [1, 2, 3]
LIMIT_CYCLES = 3000


def fail(message):
    print(f"model bench did not run: {message}", file=sys.stderr)
    sys.exit(2)


def cold_starts(folder, parameters_file, frequencies, seeds, limit):
    """Run the cold starts under Icarus and return one record a run."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    settings = {"parameters": str(parameters_file), "frequencies_mhz": frequencies, "seeds": seeds,
                "limit_cycles": limit, "result": str(folder / "cold_starts.json")}
    (folder / "cold_starts.json").unlink(missing_ok=True)
    (folder / "cold_start_settings.json").write_text(json.dumps(settings, indent=1))
    build = folder / "cocotb"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted(ROOT.glob("rtl/*.sv")), hdl_toplevel="distal_logic", build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=build / "build.log")
        runner.test(hdl_toplevel="distal_logic", test_module="model_cases", build_dir=build, test_dir=build, seed=1,
                    extra_env={"DISTAL_MODEL": str(folder / "cold_start_settings.json"),
                               "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)])},
                    results_xml=str(build / "results.xml"), log_file=build / "test.log")
    except (Exception, SystemExit) as error:
        raise simulate.SimulationError(f"cold starts failed: {error!r}; see {build}") from None
    result = folder / "cold_starts.json"
    if not result.is_file():
        raise simulate.SimulationError(f"cold starts wrote no result; see {build / 'test.log'}")
    records = json.loads(result.read_text())
    if len(records) != len(frequencies) * len(seeds):
        raise simulate.SimulationError(f"{len(records)} of {len(frequencies) * len(seeds)} cold starts ran; "
                                       f"see {build / 'test.log'}")
    return records


def report(records, limit):
    """Print each run and the worst count; return the number of runs that did not lock."""
    misses = 0
    for record in records:
        if record["locked"]:
            print(f"cold start {record['frequency_mhz']:g} MHz seed {record['seed']} word {record['word']}: locked after "
                  f"{record['cycles']} reference cycles at band {record['band']}, coarse {record['coarse']}, "
                  f"fine {record['fine']}, K {record['kcal']:.3f}, error {record['error_ps']:+.1f} ps")
        else:
            misses += 1
            reached = record["states"][-1] if record["states"] else None
            print(f"cold start {record['frequency_mhz']:g} MHz seed {record['seed']} word {record['word']}: NOT LOCKED "
                  f"(locked at {record['cycles']}, held {record.get('held')}, delay {record.get('delay_periods')} "
                  f"periods, last state and codes {reached})")
    counts = [record["cycles"] if record["locked"] else limit + 1 for record in records]
    print(f"cold_lock_cycles = {max(counts)}")
    return misses


def cpu_seconds():
    """CPU time of this process and of the simulators it has run."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="DISTAL model bench: the fit's block decks, the fit, cold starts")
    parser.add_argument("--parameters", type=Path, help="skip the decks and use this fitted line")
    args = parser.parse_args()
    started = cpu_seconds()
    try:
        if args.parameters:
            folder = Path(os.environ.get("SIGNOFF_DIR") or "build/model").resolve()
            folder.mkdir(parents=True, exist_ok=True)
            parameters, checks = LineParameters.from_json(args.parameters), None
        else:
            corner = simulate.Corner.from_environment()
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            parameters, checks = fit.measure(corner, folder)
        parameters_file = folder / "line_fit.json"
        parameters.to_json(parameters_file)
        print(fit.summary(parameters, checks))
        fitted = cpu_seconds()
        records = cold_starts(folder, parameters_file, FREQUENCIES_MHZ, SEEDS, LIMIT_CYCLES)
    except (simulate.SimulationError, ValueError, OSError, KeyError) as error:
        fail(error)
    misses = report(records, LIMIT_CYCLES)
    print(f"model bench CPU time: decks and fit {fitted - started:.0f} s, cold starts {cpu_seconds() - fitted:.0f} s")
    if misses:
        print(f"{misses} of {len(records)} cold starts did not lock within {LIMIT_CYCLES} reference cycles",
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
