from pathlib import Path

import pytest

from measurement import simulate

RC = """rc step
vin in 0 pulse(0 1 10p 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 10f
.options method=trap acct
.control
tran 1p 1n
rusage all
.endc
.end
"""


def test_run_returns_cost(tmp_path):
    output, cost = simulate.run(RC, tmp_path, "rc")
    assert cost.timepoints > 10
    assert cost.seconds >= 0
    assert (tmp_path / "rc.log").is_file()


def test_run_fails_on_unknown_subcircuit(tmp_path):
    text = RC.replace("c1 out 0 10f", "x1 out 0 no_such_block")
    with pytest.raises(simulate.SimulationError):
        simulate.run(text, tmp_path, "broken")


def test_run_fails_without_accounting(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.run(RC.replace("rusage all\n", ""), tmp_path, "quiet")


def test_cost_needs_both_lines():
    with pytest.raises(simulate.SimulationError):
        simulate.cost("Transient timepoints = 12\n")
    cost = simulate.cost("Transient timepoints = 200\nTransient analysis time = 4.0\n")
    assert cost.seconds_per_point == pytest.approx(0.02)


def test_corner_needs_the_tool_environment(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(simulate.SimulationError):
        simulate.Corner.from_environment()


def test_corner_needs_its_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_027C_1v80")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(simulate.SimulationError):
        simulate.Corner.from_environment()


def test_deck_order(tmp_path):
    corner = simulate.Corner("tt_027C_1v80", Path("/h.spice"), Path("/c.spice"), 1.8, 27)
    text = simulate.deck("title line", corner, "xdut a b c distal")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include /h.spice" and lines[2] == ".include /c.spice"
    assert lines.index(".include " + str(simulate.ROOT / "spice/distal.sp")) < lines.index("xdut a b c distal")
    assert lines[-1] == ".end"
