import json
import re
from pathlib import Path

SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION = "finish report_checks -path_delay min"

UNIT_IN_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

CONGESTION_TITLE = "[INFO GRT-0096] Final congestion report:"
CONGESTION_STOP = "[ERROR GRT-0116]"
CONGESTION_TOTAL = re.compile(r"^Total\s+(\d+)\s+(\d+)\s+(\d+(?:\.\d+)?)%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$")

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
RULE_LINE = re.compile(r"^=+\s*$")


class ReportError(Exception):
    pass


def read_metrics(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric_count(metrics, key, source="metrics"):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{source}: {key} is missing or not a count ({value!r})")
    return value


def time_unit_ns(metrics, source="metrics"):
    """Size of the flow's time unit in ns, from its platform metric such as '1ps'."""
    text = metrics.get("run__flow__platform__time_units")
    match = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*(fs|ps|ns|us)\s*", str(text)) if text else None
    if not match:
        raise ReportError(f"{source}: time unit missing or unknown ({text!r})")
    return float(match.group(1)) * UNIT_IN_NS[match.group(2)]


def violations(route_metrics, source="route metrics"):
    """Routing DRC errors after the router's last iteration plus nets breaking the antenna rule."""
    drc = metric_count(route_metrics, "detailedroute__route__drc_errors", source)
    antenna = metric_count(route_metrics, "detailedroute__antenna__violating__nets", source)
    return drc + antenna


def congestion_overflow(log_text, source="global route log"):
    """Total overflow of the global router's last congestion report in a run that it stopped for
    congestion. Overflow is the routing demand that found no track, so it counts as violations."""
    lines = log_text.splitlines()
    stops = [i for i, line in enumerate(lines) if line.startswith(CONGESTION_STOP)]
    if not stops:
        raise ReportError(f"{source}: the global router did not stop for congestion")
    reports = [i for i, line in enumerate(lines[:stops[-1]]) if line.strip() == CONGESTION_TITLE]
    if not reports:
        raise ReportError(f"{source}: no congestion report before the router stopped")
    for line in lines[reports[-1] + 1:stops[-1]]:
        if line.startswith("Total"):
            total = CONGESTION_TOTAL.match(line.strip())
            if not total:
                raise ReportError(f"{source}: congestion total not understood: {line.strip()!r}")
            overflow = int(total.group(6))
            if overflow <= 0:
                raise ReportError(f"{source}: the router stopped for congestion with no overflow")
            return overflow
    raise ReportError(f"{source}: the congestion report has no Total line")


def report_section(text, title):
    """Lines of one titled section of a flow report, between its dashed rule and the next '===' rule."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == title]
    if len(starts) != 1:
        raise ReportError(f"section '{title}' found {len(starts)} times")
    start = starts[0] + 1
    if start >= len(lines) or not lines[start].startswith("---"):
        raise ReportError(f"section '{title}' has no dashed rule under its title")
    body = []
    for line in lines[start + 1:]:
        if RULE_LINE.match(line):
            break
        body.append(line)
    return body


def path_slacks(section_lines, title="section"):
    """(corner, slack) of every path in a report_checks section, in the report's unit."""
    paths = []
    current = None
    for line in section_lines:
        if line.startswith("Startpoint:"):
            if current is not None:
                raise ReportError(f"{title}: a path has no slack line")
            current = {"corner": None}
            continue
        corner = CORNER_LINE.match(line)
        if corner and current is not None:
            current["corner"] = corner.group(1)
            continue
        if "slack (" in line:
            slack = SLACK_LINE.match(line)
            if not slack:
                raise ReportError(f"{title}: slack line not understood: {line.strip()!r}")
            if current is None:
                raise ReportError(f"{title}: slack line outside a path")
            if current["corner"] is None:
                raise ReportError(f"{title}: a path names no corner")
            paths.append((current["corner"], float(slack.group(1))))
            current = None
    if current is not None:
        raise ReportError(f"{title}: the last path has no slack line")
    if not paths:
        raise ReportError(f"{title}: no timed path")
    return paths


def worst_slack(paths, corner, title="section"):
    """Worst slack at one corner. The report gives each path group's worst path at whichever corner is
    worst, so another corner's path below it would hide a worse path at this one."""
    here = [slack for name, slack in paths if name == corner]
    if not here:
        raise ReportError(f"{title}: no path at corner {corner}")
    worst = min(here)
    hidden = [(name, slack) for name, slack in paths if name != corner and slack < worst]
    if hidden:
        name, slack = min(hidden, key=lambda item: item[1])
        raise ReportError(f"{title}: a path at corner {name} ({slack}) is worse than any at {corner}")
    return worst


def timing_figures(report_text, unit_ns, setup_corner="slow", hold_corner="fast"):
    """Worst setup slack at the slow corner and worst hold slack at the fast corner, in ns."""
    setup = worst_slack(path_slacks(report_section(report_text, SETUP_SECTION), SETUP_SECTION),
                        setup_corner, SETUP_SECTION)
    hold = worst_slack(path_slacks(report_section(report_text, HOLD_SECTION), HOLD_SECTION),
                       hold_corner, HOLD_SECTION)
    return setup * unit_ns, hold * unit_ns


def flow_figures(reports_dir, logs_dir):
    """The bench's three figures from the reports and metrics of one finished flow."""
    reports_dir, logs_dir = Path(reports_dir), Path(logs_dir)
    unit_ns = time_unit_ns(read_metrics(logs_dir / "2_1_floorplan.json"), "2_1_floorplan.json")
    route = read_metrics(logs_dir / "5_2_route.json")
    report = reports_dir / "6_finish.rpt"
    try:
        text = report.read_text()
    except OSError as error:
        raise ReportError(f"{report}: {error.strerror}") from None
    setup, hold = timing_figures(text, unit_ns)
    return {
        "violations": violations(route, "5_2_route.json"),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def stopped_at_global_route(logs_dir):
    """Overflow of a flow that the global router stopped for congestion, with no later stage begun."""
    logs_dir = Path(logs_dir)
    later = sorted(path.name for path in logs_dir.glob("5_2_*") if path.suffix == ".log")
    if later:
        raise ReportError(f"the flow went on past global routing ({', '.join(later)})")
    log = logs_dir / "5_1_grt.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{log}: {error.strerror}") from None
    return congestion_overflow(text, log.name)
