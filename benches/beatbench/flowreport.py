# ----------------------------------------------------------------------------
# flowreport.py   slack and routing figures from the stock flow's reports
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

from .measure import MeasureError, named_values

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")
RULE    = re.compile(r"^-{20,}$")
SECTION = re.compile(r"^finish corner (\S+) (\S+)$")
HEADER  = re.compile(r"^Group\s+Slack$")
ROW     = re.compile(r"^(\S+)\s+(\S+)$")
UNIT    = re.compile(r"^time\s+(\S+)$")

ROUTE_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"


class FlowReportError(RuntimeError):
    pass


def number(text, what):
    try:
        return named_values([(what, text)])[what]
    except MeasureError as problem:
        raise FlowReportError(str(problem)) from None


def metrics(text, what):
    """A metrics file of the flow as {name: value}."""
    try:
        table = json.loads(text)
    except json.JSONDecodeError as problem:
        raise FlowReportError(f"{what} metrics unreadable: {problem}") from None
    if not isinstance(table, dict):
        raise FlowReportError(f"{what} metrics are not a table of names")
    return table


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    return path.read_text()


def corner_slacks(text):
    """{(corner, check): {group: slack}} from the per-corner slack report, in ps.

    The report holds OpenSTA's report_units, then one section a corner and check,
    each a title and a table of path groups. A section out of that shape, a slack
    that is not a number, a section given twice and a time unit other than ps raise.
    """
    blocks = re.split(r"(?m)^={20,}[ \t]*$", text)
    units = [match[1] for match in map(UNIT.match, map(str.strip, blocks[0].splitlines())) if match]
    if units != ["1ps"]:
        raise FlowReportError(f"time unit is {units[0] if units else 'not given'}, not 1ps")

    sections = {}
    for block in blocks[1:]:
        lines = [line.strip() for line in block.splitlines() if line.strip()]
        title = SECTION.match(lines[0]) if lines else None
        if not title:
            raise FlowReportError(f"section without a title: {lines[0] if lines else 'empty'}")
        key = title.groups()
        shape = len(lines) >= 4 and RULE.match(lines[1]) and HEADER.match(lines[2]) and RULE.match(lines[3])
        if not shape:
            raise FlowReportError(f"{' '.join(key)}: no table of path groups")
        if key in sections:
            raise FlowReportError(f"{' '.join(key)}: section given twice")
        groups = {}
        for line in lines[4:]:
            row = ROW.match(line)
            if not row:
                raise FlowReportError(f"{' '.join(key)}: unread line: {line}")
            group, slack = row.groups()
            if group in groups:
                raise FlowReportError(f"{' '.join(key)}: group {group} given twice")
            groups[group] = number(slack, f"{' '.join(key)}: slack of {group}")
        sections[key] = groups
    return sections


def worst_slacks(sections, corners=CORNERS):
    """Worst setup and hold slack over every corner and path group, with each corner's own.

    Returns ({check: worst}, {(corner, check): worst}). A missing corner or check, or
    one with no path group, raises.
    """
    each = {}
    for corner in corners:
        for check in CHECKS:
            groups = sections.get((corner, check))
            if not groups:
                raise FlowReportError(f"no {check} slack at the {corner} corner")
            each[(corner, check)] = min(groups.values())
    worst = {check: min(each[(corner, check)] for corner in corners) for check in CHECKS}
    return worst, each


def route_violations(text):
    """Violations left by the detailed router: DRC errors and nets that break the antenna rule."""
    table, counts = metrics(text, "route"), {}
    for key in (ROUTE_ERRORS, ANTENNA_NETS):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"route metric {key} is {'missing' if value is None else value}")
        counts[key] = value
    return counts[ROUTE_ERRORS], counts[ANTENNA_NETS]


def design_size(text):
    """Standard cells and their area (um^2) from the finish stage's metrics."""
    table = metrics(text, "finish")
    cells = table.get("finish__design__instance__count__stdcell")
    area = table.get("finish__design__instance__area__stdcell")
    if cells is None or area is None:
        raise FlowReportError("finish metrics hold no cell count or area")
    return number(str(cells), "cell count"), number(str(area), "cell area")


def read_run(work, design="asap7/beatspread_logic/base"):
    """Figures of one flow run under its WORK_HOME, as (name, value) pairs in print order."""
    reports, logs = Path(work) / "reports" / design, Path(work) / "logs" / design
    worst, each = worst_slacks(corner_slacks(read_text(reports / "6_finish_corners.rpt")))
    drc_errors, antenna_nets = route_violations(read_text(logs / "5_2_route.json"))
    cells, area = design_size(read_text(logs / "6_report.json"))
    figures = [("setup_slack_ps", worst["setup"]), ("hold_slack_ps", worst["hold"]),
               ("route_violations", drc_errors + antenna_nets)]
    figures += [(f"{check}_slack_{corner}_ps", slack) for (corner, check), slack in each.items()]
    figures += [("route_drc_errors", drc_errors), ("route_antenna_nets", antenna_nets),
                ("cells", cells), ("area_um2", area)]
    return figures
