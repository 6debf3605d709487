from pathlib import Path

import pytest

from measurement import flow_reports as reports

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# READING

def test_read_missing_report(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.read(tmp_path / "slack.rpt")


def test_read_empty_report(tmp_path):
    (tmp_path / "slack.rpt").write_text("\n")
    with pytest.raises(reports.ReportError):
        reports.read(tmp_path / "slack.rpt")


# ROUTING

def test_route_violations_of_the_last_run():
    assert reports.route_violations(case("flow_route.log")) == 3


def test_route_violations_without_a_repair_run():
    log = case("flow_route.log")
    assert reports.route_violations(log[:log.index("Total wire length = 110803")]) == 0


def test_route_violations_unfinished():
    log = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(reports.ReportError):
        reports.route_violations(log)


def test_route_violations_garbled_count():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = three.")
    with pytest.raises(reports.ReportError):
        reports.route_violations(log)


# TIMING

def test_worst_slack_known_answer():
    assert reports.worst_slack(case("flow_slack.rpt")) == {"max": -1.1306, "min": 0.2824}


def test_worst_slack_in_either_order():
    lines = case("flow_slack.rpt").splitlines()
    assert reports.worst_slack("\n".join(reversed(lines))) == {"max": -1.1306, "min": 0.2824}


def test_worst_slack_missing_side():
    with pytest.raises(reports.ReportError):
        reports.worst_slack(case("flow_slack.rpt").splitlines()[0])


def test_worst_slack_unconstrained():
    with pytest.raises(reports.ReportError):
        reports.worst_slack("worst slack max INF\nworst slack min 0.2824\n")


def test_worst_path_known_answer():
    path = reports.worst_path(case("flow_setup_paths.rpt"))
    assert path == {"start": "ctrl.settle[0]$_DFFE_PN0P_", "end": "ctrl.line_en[2]$_DFF_PN0_", "slack_ns": -1.131}


def test_worst_path_in_either_order():
    blocks = case("flow_setup_paths.rpt").split("\n\n\n")
    assert len(blocks) == 3
    assert reports.worst_path("\n\n\n".join(reversed(blocks)))["slack_ns"] == -1.131


def test_worst_path_without_slack():
    text = case("flow_setup_paths.rpt").replace("-1.131   slack (VIOLATED)", "")
    with pytest.raises(reports.ReportError):
        reports.worst_path(text)


def test_worst_path_no_paths():
    with pytest.raises(reports.ReportError):
        reports.worst_path("No paths found.\n")


# CONSTRAINTS

def test_clock_period_of_the_named_clock():
    assert reports.clock_period(case("flow_constraints.sdc")) == 10.0
    assert reports.clock_period(case("flow_constraints.sdc"), "host") == 20.0


def test_clock_period_missing_clock():
    text = case("flow_constraints.sdc").replace("-name clk", "-name core")
    with pytest.raises(reports.ReportError):
        reports.clock_period(text)


def test_clock_period_garbled():
    text = case("flow_constraints.sdc").replace("-period 10.0000", "-period ten")
    with pytest.raises(reports.ReportError):
        reports.clock_period(text)


def test_derate_known_answer():
    assert reports.derate_pct(case("flow_constraints.sdc")) == 5.0


@pytest.mark.parametrize("early, late, expected", [("0.9700", "1.0500", 3.0), ("0.9500", "1.0200", 2.0),
                                                   ("0.9000", "1.0500", 5.0)])
def test_derate_least_side(early, late, expected):
    text = case("flow_constraints.sdc").replace("-early 0.9500", f"-early {early}").replace("-late 1.0500",
                                                                                          f"-late {late}")
    assert reports.derate_pct(text) == pytest.approx(expected)


def test_derate_least_of_two_lines_in_either_order():
    first = "set_timing_derate -early 0.9500\nset_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    second = "set_timing_derate -late 1.0500\nset_timing_derate -early 0.9800\nset_timing_derate -early 0.9500\n"
    assert reports.derate_pct(first) == pytest.approx(2.0)
    assert reports.derate_pct(second) == pytest.approx(2.0)


def test_derate_missing_late():
    text = case("flow_constraints.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(reports.ReportError):
        reports.derate_pct(text)


def test_derate_garbled():
    text = case("flow_constraints.sdc").replace("-early 0.9500", "-early")
    with pytest.raises(reports.ReportError):
        reports.derate_pct(text)


# POWER

def test_power_known_answer():
    power = reports.power_groups(case("flow_power.rpt"))
    assert power["Total"] == pytest.approx(4.625270)
    assert power["Clock"] == pytest.approx(1.924745)
    assert power["Sequential"] == pytest.approx(1.837470)
    assert power["Combinational"] == pytest.approx(0.8630556)


def test_power_missing_row():
    text = "\n".join(line for line in case("flow_power.rpt").splitlines() if not line.startswith("Clock"))
    with pytest.raises(reports.ReportError):
        reports.power_groups(text)


def test_power_total_off_the_groups():
    text = case("flow_power.rpt").replace("4.625270e-03 100.0%", "9.250540e-03 100.0%")
    with pytest.raises(reports.ReportError):
        reports.power_groups(text)


def test_power_garbled_value():
    text = case("flow_power.rpt").replace("1.924745e-03", "1.9x4745e-03")
    with pytest.raises(reports.ReportError):
        reports.power_groups(text)


def test_power_without_unit():
    with pytest.raises(reports.ReportError):
        reports.power_groups(case("flow_power.rpt").replace("(Watts)", ""))


def test_activity_known_answer():
    assert reports.activity_annotation(case("flow_activity.rpt")) == (14188, ["ANTENNA_1/DIODE", "ANTENNA_2/DIODE"])


def test_activity_list_short_of_the_count():
    with pytest.raises(reports.ReportError):
        reports.activity_annotation(case("flow_activity.rpt").replace(" ANTENNA_2/DIODE\n", ""))


# CELLS

def test_cell_usage_known_answer():
    assert reports.cell_usage(case("flow_cells.log")) == (4227, 407)


def test_cell_usage_rows_off_the_total():
    with pytest.raises(reports.ReportError):
        reports.cell_usage(case("flow_cells.log").replace("12746", "12747"))


def test_cell_usage_garbled_row():
    with pytest.raises(reports.ReportError):
        reports.cell_usage(case("flow_cells.log").replace("Sequential cell                         407",
                                                           "Sequential cell                         4o7"))


def test_cell_usage_missing_table():
    with pytest.raises(reports.ReportError):
        reports.cell_usage("Annotated 14188 pin activities.\n")


# TRACKING RUN

def test_summary_known_lines():
    text = "VCD info: dumpfile tracking.vcd opened for output.\nlock_cycle = 221\nmaster = 34 19\n"
    assert reports.summary(text) == {"lock_cycle": "221", "master": "34 19"}


def test_summary_repeated_name():
    with pytest.raises(reports.ReportError):
        reports.summary("lock_cycle = 221\nlock_cycle = 222\n")
