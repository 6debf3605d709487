#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measurement import flow_reports as reports  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CELL_MODELS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
SDC = ROOT / "flow/distal.sdc"

# Lines of the tracking run that the routed netlist must repeat exactly
TRACKING = ("lock_cycle", "cal_rises", "lock_drops", "window_cycles", "band", "master", "set", "reset", "signature")


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, log, environment=None):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
    if result.returncode:
        fail(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return (folder / log).read_text()


def openroad(script, folder, environment):
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / script)],
               folder, "openroad.log", {**environment, "REPORTS": str(folder)})


def tracking(folder, sources, defines=()):
    run(["iverilog", "-g2012", *defines, "-o", "tracking.vvp", "-s", "tracking_tb", *map(str, sources)],
        folder, "build.log")
    output = run(["vvp", "-n", "tracking.vvp"], folder, "run.log")
    found = reports.summary(output)
    missing = [name for name in TRACKING if name not in found]
    if missing:
        fail(f"tracking run in {folder} printed no {', '.join(missing)}")
    return found


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail(f"no OpenROAD-flow-scripts Makefile under FLOW_HOME ({flow_home!r})")

    # FLOW
    # Yosys's ABC can hang under a long TMPDIR, so the flow gets /tmp.
    results = work / "results/sky130hd/distal_logic/base"
    logs = work / "logs/sky130hd/distal_logic/base"
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
         str(logs / "6_report.log")], work, "flow.log", {"TMPDIR": "/tmp"})
    design = {"DATABASE": str(results / "6_final.odb"), "SPEF": str(results / "6_final.spef"), "SDC": str(SDC)}
    for name in ("DATABASE", "SPEF"):
        if not Path(design[name]).is_file():
            fail(f"the flow left no {design[name]}")

    try:
        violations = reports.route_violations(reports.read(logs / "5_2_route.log"))

        # TIMING, one corner a session
        slack, periods, derates, paths = {}, [], [], {}
        for corner, liberty in CORNERS.items():
            folder = work / "timing" / corner
            openroad("timing.tcl", folder, {**design, "LIBERTY": str(LIBERTY / liberty)})
            slack[corner] = reports.worst_slack(reports.read(folder / "slack.rpt"))
            constraints = reports.read(folder / "constraints.sdc")
            periods.append(reports.clock_period(constraints))
            derates.append(reports.derate_pct(constraints))
            paths[corner] = reports.worst_path(reports.read(folder / "setup_path.rpt"))

        # TRACKING RUN
        # The routed netlist runs on the kit's functional models, where only the registers have a delay,
        # so a clock path's depth cannot race its data. It must repeat the RTL's run line for line.
        testbench = ROOT / "flow/tracking_tb.sv"
        rtl = tracking(work / "tracking/rtl", [testbench, *sorted(ROOT.glob("rtl/*.sv"))])
        gate = tracking(work / "tracking/gate",
                        [testbench, CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v",
                         results / "6_final.v"],
                        ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
        differing = [name for name in TRACKING if rtl[name] != gate[name]]
        if differing:
            fail("the routed netlist does not track as the RTL does: "
                 + ", ".join(f"{name} {rtl[name]} against {gate[name]}" for name in differing))

        # POWER
        # The VCD's clock must match the SDC's (OpenSTA warning 1452), and only antenna diodes may lack activity.
        folder = work / "power"
        log = openroad("power.tcl", folder, {**design, "LIBERTY": str(LIBERTY / TYPICAL),
                                             "VCD": str(work / "tracking/gate/tracking.vcd")})
        if "STA-1452" in log:
            fail(f"the VCD's clock period differs from the SDC's, see {folder / 'openroad.log'}")
        annotated, unannotated = reports.activity_annotation(reports.read(folder / "activity.rpt"))
        others = [pin for pin in unannotated if not pin.endswith("/DIODE")]
        if annotated == 0 or others:
            fail(f"{annotated} pins annotated from the VCD, unannotated: {' '.join(others)}")
        power = reports.power_groups(reports.read(folder / "power.rpt"))
        cells, flops = reports.cell_usage(log)
    except reports.ReportError as error:
        fail(str(error))

    worst = paths["slow"]
    print(f"worst setup path at the slow corner: {worst['start']} to {worst['end']}, {worst['slack_ns']:.3f} ns",
          file=sys.stderr)
    print(f"tracking run: locked at logic cycle {gate['lock_cycle']}, master {gate['master']}, "
          f"set {gate['set']}, reset {gate['reset']}", file=sys.stderr)
    figures = {
        "route_violations": violations,
        "setup_slack_slow_ns": slack["slow"]["max"],
        "setup_slack_fast_ns": slack["fast"]["max"],
        "hold_slack_slow_ns": slack["slow"]["min"],
        "hold_slack_fast_ns": slack["fast"]["min"],
        "derate_pct": min(derates),
        "clock_period_ns": max(periods),
        "power_mw": power["Total"],
        "power_clock_mw": power["Clock"],
        "power_sequential_mw": power["Sequential"],
        "power_combinational_mw": power["Combinational"],
        "flop_count": flops,
        "cell_count": cells,
        "lock_cycles": int(gate["lock_cycle"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
