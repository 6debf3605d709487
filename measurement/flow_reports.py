import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?"
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
PHYSICAL_CELLS = ("Fill cell", "Tap cell", "Antenna cell", "Endcap cell")


class ReportError(ValueError):
    """A report that is missing or does not read as expected."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


def _number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: {text!r} is not a number")
    return float(text)


# ROUTING

def route_violations(log):
    """Violations left by the last detailed routing in a route log."""
    finished = [match.start() for match in re.finditer(r"\[INFO DRT-0198\] Complete detail routing", log)]
    if not finished:
        raise ReportError("route log: detailed routing never completed")
    counts = []
    for line in log[:finished[-1]].splitlines():
        if "Number of violations" in line:
            match = re.search(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", line)
            if not match:
                raise ReportError(f"route log: unparsed line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("route log: no violation count before the end of detailed routing")
    return counts[-1]


# TIMING

def worst_slack(text):
    """Worst slack of max and of min checks, in ns, from report_worst_slack -max and -min."""
    slack = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)\s*", line)
        if not match:
            raise ReportError(f"slack report: unparsed line {line!r}")
        side, value = match.groups()
        if side in slack:
            raise ReportError(f"slack report: two {side} lines")
        slack[side] = _number(value, f"{side} slack")
    missing = [side for side in ("max", "min") if side not in slack]
    if missing:
        raise ReportError(f"slack report: no {' or '.join(missing)} line")
    return slack


def worst_path(text):
    """Start point, end point and slack in ns of the least slack path of a report_checks report."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise ReportError("path report: no path")
    paths = []
    for block in blocks:
        start = re.match(r"Startpoint: (\S+)", block)
        end = re.search(r"^Endpoint: (\S+)", block, flags=re.MULTILINE)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", block, flags=re.MULTILINE)
        if not (start and end and slack):
            first = block.splitlines()[0]
            raise ReportError(f"path report: path from {first[12:]!r} lacks its end point or slack")
        paths.append({"start": start.group(1), "end": end.group(1), "slack_ns": float(slack.group(1))})
    return min(paths, key=lambda path: path["slack_ns"])


# CONSTRAINTS

def _commands(sdc, name):
    lines = sdc.replace("\\\n", " ").splitlines()
    return [line.split() for line in lines if line.split()[:1] == [name]]


def clock_period(sdc, clock="clk"):
    """Period in ns of a clock created in an SDC as written by write_sdc."""
    periods = {}
    for words in _commands(sdc, "create_clock"):
        if "-name" not in words or "-period" not in words:
            raise ReportError(f"constraints: unparsed create_clock {' '.join(words)!r}")
        name = words[words.index("-name") + 1]
        periods[name] = _number(words[words.index("-period") + 1], f"period of {name}")
    if clock not in periods:
        raise ReportError(f"constraints: no clock {clock}")
    return periods[clock]


def derate_pct(sdc):
    """Least on-chip variation derate, early or late, in percent, of an SDC as written by write_sdc."""
    margins = {"-early": [], "-late": []}
    for words in _commands(sdc, "set_timing_derate"):
        sides = [word for word in words if word in margins]
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(sides) != 1 or not values:
            raise ReportError(f"constraints: unparsed set_timing_derate {' '.join(words)!r}")
        factor = float(values[0])
        margins[sides[0]].append((1 - factor if sides[0] == "-early" else factor - 1) * 100)
    missing = [side[1:] for side, found in margins.items() if not found]
    if missing:
        raise ReportError(f"constraints: no {' or '.join(missing)} derate")
    return round(min(min(found) for found in margins.values()), 6)


# POWER

def power_groups(text):
    """Total power of each group of report_power in mW, with the total under 'Total'."""
    if "(Watts)" not in text:
        raise ReportError("power report: no table in watts")
    power = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in (*POWER_GROUPS, "Total"):
            continue
        if len(words) < 5:
            raise ReportError(f"power report: unparsed line {line!r}")
        power[words[0]] = _number(words[4], f"{words[0]} power") * 1e3
    missing = [group for group in ("Sequential", "Combinational", "Clock", "Total") if group not in power]
    if missing:
        raise ReportError(f"power report: no {', '.join(missing)} row")
    groups = sum(value for group, value in power.items() if group != "Total")
    if abs(groups - power["Total"]) > 1e-3 * power["Total"] + 1e-9:
        raise ReportError(f"power report: groups add up to {groups:.6g} mW, not the total {power['Total']:.6g} mW")
    return power


def activity_annotation(text):
    """Pins annotated from the VCD, and the pins left unannotated, from report_activity_annotation."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, flags=re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, flags=re.MULTILINE)
    if not (annotated and unannotated):
        raise ReportError("activity report: no vcd or unannotated count")
    pins = []
    if "Unannotated pins:" in text:
        pins = text.split("Unannotated pins:", 1)[1].split()
    if len(pins) != int(unannotated.group(1)):
        raise ReportError(f"activity report: {len(pins)} pins listed against {unannotated.group(1)} unannotated")
    return int(annotated.group(1)), pins


# CELLS

def cell_usage(text):
    """Logic cells (every cell but fill, tap, antenna and endcap cells) and sequential cells of report_cell_usage."""
    if "Cell type report:" not in text:
        raise ReportError("cell report: no cell type table")
    rows = {}
    for line in text.split("Cell type report:", 1)[1].splitlines()[1:]:
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows or "Sequential cell" not in rows:
        raise ReportError("cell report: no Total or Sequential cell row")
    total = rows.pop("Total")
    if sum(rows.values()) != total:
        raise ReportError(f"cell report: rows add up to {sum(rows.values())}, not the total {total}")
    physical = sum(count for name, count in rows.items() if name in PHYSICAL_CELLS)
    return total - physical, rows["Sequential cell"]


# TRACKING RUN

def summary(text):
    """The 'name = value' lines of a testbench's output, values as text."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.+?)\s*", line)
        if match:
            if match.group(1) in found:
                raise ReportError(f"run output: {match.group(1)} given twice")
            found[match.group(1)] = match.group(2)
    return found
