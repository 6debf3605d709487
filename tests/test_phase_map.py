from pathlib import Path
from xml.etree import ElementTree

import pytest
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
SOURCES = [ROOT / "rtl" / name for name in ("distal_arith.sv", "clock_gate.sv", "phase_map.sv")]
CASES = ["reset_values", "hand_worked", "edge_cases", "walk_off", "random_cases", "inputs_latched"]
SEED = 20240611


def outcomes(results_file):
    """Pass or fail of every case in a cocotb results file."""
    root = ElementTree.parse(results_file).getroot()
    outcome = {}
    for case in root.iter("testcase"):
        broken = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcome[case.get("name")] = "fail" if broken else "pass"
    return outcome


def test_phase_map_matches_reference(tmp_path, monkeypatch):
    for source in SOURCES:
        assert source.is_file(), f"missing {source}"

    # The runner hands its own search path to the simulator's Python.
    monkeypatch.syspath_prepend(str(LOGIC))
    results_file = tmp_path / "results.xml"
    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel="phase_map",
        build_dir=tmp_path,
        timescale=("1ns", "1ps"),
        always=True,
        log_file=tmp_path / "build.log",
    )
    try:
        runner.test(
            hdl_toplevel="phase_map",
            test_module="phase_map_cases",
            build_dir=tmp_path,
            test_dir=tmp_path,
            seed=SEED,
            results_xml=str(results_file),
            log_file=tmp_path / "test.log",
        )
    except SystemExit as exit_code:
        pytest.fail(f"simulation failed or left no results (exit {exit_code.code}), log in {tmp_path / 'test.log'}")

    assert results_file.is_file(), "no results file"
    outcome = outcomes(results_file)
    missing = [name for name in CASES if name not in outcome]
    failed = [name for name, result in outcome.items() if result != "pass"]
    assert not missing, f"cases not run: {missing}"
    assert not failed, f"cases failed: {failed}"
