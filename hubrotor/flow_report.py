"""Figures of a stock ORFS run of the loop logic, read from its reports."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")
DUTIES = (40, 60)
SESSIONS = tuple((corner, duty) for corner in CORNERS for duty in DUTIES)
SECTIONS = ("units", "clocks", "derate", "setup", "hold", "end")
TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0}
LOGS = Path("logs") / "asap7" / "hubrotor_logic" / "base"
REPORTS = Path("reports") / "asap7" / "hubrotor_logic" / "base"

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^== (\w+)$", re.MULTILINE)
TOOL_ERROR = re.compile(r"^(?:\[ERROR|Error:).*$", re.MULTILINE)
TIME_UNIT = re.compile(r"^\s*time (\S+)\s*$", re.MULTILINE)
REF_CLOCK = re.compile(rf"^clk_ref\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", re.MULTILINE)
DERATE = re.compile(r"^set_timing_derate\s+(.*)$", re.MULTILINE)
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$", re.MULTILINE)
PATH_SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
STARTPOINT = re.compile(r"^Startpoint: (\S+)", re.MULTILINE)
ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$", re.MULTILINE)
CELL_REPORT = re.compile(r"^Cell type report:\s+Count\s+Area\s*$", re.MULTILINE)
CELL_ROW = re.compile(rf"^  (\S.*?)\s+(\d+)\s+({NUMBER})\s*$")
DESIGN_AREA = re.compile(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", re.MULTILINE)
POWER_SECTION = re.compile(r"^finish report_power\s*$", re.MULTILINE)
POWER_CORNER = re.compile(r"^Corner: (\w+)\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$",
                         re.MULTILINE)
TIME_LINE = re.compile(rf"^({NUMBER}) ({NUMBER}) ({NUMBER})\s*$")

# derate keys: early or late, cell or net delay, clock or data paths, rise or fall
DERATE_KEYS = [(when, kind, path, edge) for when in ("early", "late") for kind in ("cell_delay", "net_delay")
               for path in ("clock", "data") for edge in ("rise", "fall")]


class FlowReportError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def sections(text):
    """The text under each '== NAME' line of a timing report, every section present exactly once."""
    if TOOL_ERROR.search(text):
        raise FlowReportError("the timing run reports an error: " + TOOL_ERROR.search(text).group(0))
    marks = list(SECTION.finditer(text))
    names = [mark.group(1) for mark in marks]
    if names != list(SECTIONS):
        raise FlowReportError(f"timing report sections {names}, expected {list(SECTIONS)}")
    return {mark.group(1): text[mark.end():(marks[i + 1].start() if i + 1 < len(marks) else len(text))]
            for i, mark in enumerate(marks)}


def time_unit_ns(text):
    units = TIME_UNIT.findall(text)
    if len(units) != 1 or units[0] not in TIME_UNITS_NS:
        raise FlowReportError(f"time unit {units} is not one of {list(TIME_UNITS_NS)}")
    return TIME_UNITS_NS[units[0]]


def derate_pct(text):
    """The least derate, in percent, over early and late, cell and net delays, clock and data, rise and fall."""
    factors = dict.fromkeys(DERATE_KEYS, 1.0)
    for line in DERATE.findall(text):
        words = line.split()
        flags = {word[1:] for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise FlowReportError(f"derate line not understood (one global factor expected): {line}")
        when = flags & {"early", "late"}
        if len(when) != 1 or flags - {"early", "late", "cell_delay", "net_delay", "cell_check", "clock", "data",
                                      "rise", "fall"}:
            raise FlowReportError(f"derate line not understood: {line}")
        kinds = flags & {"cell_delay", "net_delay"} or ({"cell_delay", "net_delay"} if not flags & {"cell_check"}
                                                        else set())
        paths = flags & {"clock", "data"} or {"clock", "data"}
        edges = flags & {"rise", "fall"} or {"rise", "fall"}
        for key in DERATE_KEYS:
            if key[0] in when and key[1] in kinds and key[2] in paths and key[3] in edges:
                factors[key] = float(values[0])
    margins = [(1.0 - factor) if key[0] == "early" else (factor - 1.0) for key, factor in factors.items()]
    return round(100.0 * min(margins), 3)


def worst_path(text, check, unit_ns):
    """Worst slack in ns of a setup ('max') or hold ('min') section, found again among its path reports."""
    worst = WORST_SLACK.findall(text)
    if len(worst) != 1 or worst[0][0] != check:
        raise FlowReportError(f"one 'worst slack {check}' line expected, found {worst}")
    paths = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]:
        starts, ends, slacks = STARTPOINT.findall(block), ENDPOINT.findall(block), PATH_SLACK.findall(block)
        if len(starts) != 1 or len(ends) != 1 or len(slacks) != 1:
            raise FlowReportError(f"a {check} path report has no single start, end and slack")
        value, verdict = float(slacks[0][0]), slacks[0][1]
        if (verdict == "MET") != (value >= 0):
            raise FlowReportError(f"{check} path slack {value} marked {verdict}")
        paths.append({"slack": value, "start": starts[0], "end": ends[0]})
    if not paths:
        raise FlowReportError(f"no {check} path report")
    path = min(paths, key=lambda path: path["slack"])
    slack = float(worst[0][1])
    if abs(slack - path["slack"]) > 0.011:
        raise FlowReportError(f"worst {check} slack {slack} against its worst path's {path['slack']}")
    return {"slack_ns": slack * unit_ns, "start": path["start"], "end": path["end"]}


def duty_pct(text):
    """High time of clk_ref in percent of its period, from report_clock_properties."""
    clocks = REF_CLOCK.findall(text)
    if len(clocks) != 1:
        raise FlowReportError(f"{len(clocks)} rows for clk_ref in the clock report, one expected")
    period, rise, fall = (float(value) for value in clocks[0])
    if period <= 0 or not 0 <= rise < fall <= rise + period:
        raise FlowReportError(f"clk_ref waveform {rise} {fall} does not fit its period {period}")
    return round(100.0 * (fall - rise) / period, 3)


def session_timing(text):
    """Slack, derate and reference duty of one timing session (one library corner at one duty)."""
    parts = sections(text)
    unit = time_unit_ns(parts["units"])
    return {
        "duty_pct": duty_pct(parts["clocks"]),
        "derate_pct": derate_pct(parts["derate"]),
        "setup": worst_path(parts["setup"], "max", unit),
        "hold": worst_path(parts["hold"], "min", unit),
    }


def worst_of(timings):
    """Worst setup and hold slack over the sessions, keyed by (corner, duty), overall, for each corner and for
    each duty, with the session of each, and the least derate."""
    if set(timings) != set(SESSIONS):
        raise FlowReportError(f"timing sessions {sorted(timings)}, expected {list(SESSIONS)}")
    for (corner, duty), timing in timings.items():
        if abs(timing["duty_pct"] - duty) > 0.01:
            raise FlowReportError(f"the {corner} session for {duty} % duty timed clk_ref at {timing['duty_pct']} %")

    def worst(keys):
        setup = min(keys, key=lambda key: timings[key]["setup"]["slack_ns"])
        hold = min(keys, key=lambda key: timings[key]["hold"]["slack_ns"])
        return {
            "setup_slack_ns": timings[setup]["setup"]["slack_ns"],
            "setup_session": setup,
            "setup_path": timings[setup]["setup"],
            "hold_slack_ns": timings[hold]["hold"]["slack_ns"],
            "hold_session": hold,
            "hold_path": timings[hold]["hold"],
        }

    figures = worst(SESSIONS)
    figures["setup_corner"], figures["setup_duty"] = figures["setup_session"]
    figures["hold_corner"], figures["hold_duty"] = figures["hold_session"]
    figures["derate_pct"] = min(timing["derate_pct"] for timing in timings.values())
    figures["corners"] = {corner: worst([key for key in SESSIONS if key[0] == corner]) for corner in CORNERS}
    figures["duties"] = {duty: worst([key for key in SESSIONS if key[1] == duty]) for duty in DUTIES}
    return figures


def read_sessions(run):
    return {(corner, duty): session_timing(read(Path(run) / f"timing_{corner}_{duty}.rpt"))
            for corner, duty in SESSIONS}


def route_violations(text):
    """The violation count after the last pass of the detailed router."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowReportError("the detailed route log gives no violation count")
    return int(counts[-1])


def cells_and_area(text):
    """Instances and their area in um2 from the final cell usage, fill cells left out, and the utilisation."""
    reports = list(CELL_REPORT.finditer(text))
    areas = DESIGN_AREA.findall(text)
    if len(reports) != 1 or not areas:
        raise FlowReportError(f"{len(reports)} cell usage reports and {len(areas)} design areas, one of each expected")
    rows = {}
    for line in text[reports[0].end():].lstrip("\n").splitlines():
        row = CELL_ROW.match(line)
        if not row:
            break
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if "Total" not in rows or len(rows) < 3:
        raise FlowReportError(f"cell usage rows {sorted(rows)} have no total")
    fill = rows.get("Fill cell", (0, 0.0))
    parts = [value for name, value in rows.items() if name != "Total"]
    if sum(count for count, _ in parts) != rows["Total"][0]:
        raise FlowReportError(f"cell usage rows do not add up to the total {rows['Total'][0]}")
    cells = rows["Total"][0] - fill[0]
    cell_area = rows["Total"][1] - fill[1]
    area, utilisation = float(areas[-1][0]), float(areas[-1][1])
    if abs(cell_area - area) > max(1.0, 0.01 * area):
        raise FlowReportError(f"cell usage area {cell_area:.1f} um2 against design area {area} um2")
    return {"cells": cells, "area_um2": cell_area, "utilisation_pct": utilisation}


def power_mw(text):
    """Total power in mW of each corner's report_power in the final report (OpenSTA prints watts)."""
    headers = list(POWER_SECTION.finditer(text))
    if len(headers) != 1:
        raise FlowReportError(f"{len(headers)} report_power sections in the final report, one expected")
    text = text[headers[0].end():]
    text = text[:text.find("\n=====")] if "\n=====" in text else text
    marks = list(POWER_CORNER.finditer(text))
    power = {}
    for i, mark in enumerate(marks):
        block = text[mark.end():(marks[i + 1].start() if i + 1 < len(marks) else len(text))]
        totals = POWER_TOTAL.findall(block)
        if not totals:
            raise FlowReportError(f"no power total for corner {mark.group(1)}")
        internal, switching, leakage, total = (float(value) for value in totals[0])
        if abs(internal + switching + leakage - total) > 0.02 * total or total <= 0:
            raise FlowReportError(f"power total {total} W is not the sum of its parts at {mark.group(1)}")
        power[mark.group(1)] = 1e3 * total
    if set(power) != set(CORNERS):
        raise FlowReportError(f"power of corners {sorted(power)}, expected {list(CORNERS)}")
    return power


def cpu_seconds(text):
    """Wall and CPU seconds of a '/usr/bin/time -f "%e %U %S"' record."""
    match = TIME_LINE.match(text.strip().splitlines()[-1]) if text.strip() else None
    if not match:
        raise FlowReportError(f"time record not understood: {text.strip()[:80]}")
    wall, user, system = (float(value) for value in match.groups())
    return wall, user + system


def read_run(run):
    """Every figure of a finished run in the folder run (the flow's WORK_HOME)."""
    run = Path(run)
    figures = worst_of(read_sessions(run))
    figures["route_violations"] = route_violations(read(run / LOGS / "5_2_route.log"))
    figures.update(cells_and_area(read(run / LOGS / "6_report.log")))
    power = power_mw(read(run / REPORTS / "6_finish.rpt"))
    figures["power_corner"] = max(CORNERS, key=power.get)
    figures["power_mw"] = power[figures["power_corner"]]
    figures["power_corners_mw"] = power
    figures["wall_s"], figures["cpu_s"] = total_seconds(run, "flow.time")
    return figures


def total_seconds(run, first):
    """Wall and CPU seconds of the first stage's time record and the timing sessions', added up."""
    wall = cpu = 0.0
    for name in (first, *(f"timing_{corner}_{duty}.time" for corner, duty in SESSIONS)):
        seconds = cpu_seconds(read(Path(run) / name))
        wall, cpu = wall + seconds[0], cpu + seconds[1]
    return wall, cpu


def read_netlist_run(run):
    """Figures of a synthesis run in the folder run, timed as a netlist at both library corners and duties."""
    run = Path(run)
    figures = worst_of(read_sessions(run))
    figures["wall_s"], figures["cpu_s"] = total_seconds(run, "synth.time")
    return figures
