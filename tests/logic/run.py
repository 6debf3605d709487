#!/usr/bin/env python3
import argparse
import json
import sys
import tempfile
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = [ROOT / "rtl" / name for name in ("tap_decode.sv", "distal_ctrl.sv", "distal_logic.sv")]
CASES = ["reset_outputs", "preset_lock", "period_step", "mapping", "word_walk", "registers", "lock_loss"]
SEED = 20240601


def fail(message):
    print(f"logic bench did not run: {message}", file=sys.stderr)
    sys.exit(2)


def count_failures(results_file):
    if not results_file.is_file():
        fail(f"no results file {results_file}")
    try:
        root = ElementTree.parse(results_file).getroot()
    except ElementTree.ParseError as error:
        fail(f"unreadable results file {results_file}: {error}")
    outcome = {}
    for case in root.iter("testcase"):
        broken = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcome[case.get("name")] = "fail" if broken or skipped else "pass"
    missing = [name for name in CASES if name not in outcome]
    if missing:
        fail(f"cases not executed: {', '.join(missing)}")
    return sum(outcome[name] == "fail" for name in CASES)


def main():
    parser = argparse.ArgumentParser(description="DISTAL logic bench under Icarus")
    parser.add_argument("--build-dir", type=Path, default=None)
    args = parser.parse_args()
    build_dir = (args.build_dir or Path(tempfile.mkdtemp(prefix="distal_logic_"))).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)

    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        try:
            from cocotb.runner import get_runner
        except ImportError as error:
            fail(f"cocotb runner missing: {error}")

    # The runner passes its own search path to the simulator's Python.
    sys.path.insert(0, str(HERE))
    results_file = build_dir / "results.xml"
    reset_file = build_dir / "reset_result.json"
    for stale in (results_file, reset_file):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=SOURCES,
            hdl_toplevel="distal_logic",
            build_dir=build_dir,
            timescale=("1ns", "1ps"),
            always=True,
            log_file=build_dir / "build.log",
        )
        runner.test(
            hdl_toplevel="distal_logic",
            test_module="distal_logic_cases",
            build_dir=build_dir,
            test_dir=build_dir,
            seed=SEED,
            results_xml=str(results_file),
            extra_env={"DISTAL_LOGIC_RESULT": str(reset_file)},
            log_file=build_dir / "test.log",
        )
    except (Exception, SystemExit) as error:
        fail(f"build or simulation failed ({error!r}), logs in {build_dir}")

    failures = count_failures(results_file)
    if not reset_file.is_file():
        fail(f"no reset result {reset_file}")
    try:
        unknown = int(json.loads(reset_file.read_text())["reset_unknown_outputs"])
    except (ValueError, KeyError, TypeError) as error:
        fail(f"unreadable reset result: {error!r}")

    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
