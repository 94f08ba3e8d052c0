"""Figures of the logic's routed flow, read from the stock flow's own reports."""
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

DESIGN = "aaric_logic"
PLATFORM = "sky130hd"

# Keys of the flow's metrics files, by stage log
SETUP_SLACK = "finish__timing__setup__ws"
HOLD_SLACK = "finish__timing__hold__ws"
CORE_AREA = "finish__design__core__area"
DIE_AREA = "finish__design__die__area"
CELL_AREA = "finish__design__instance__area__stdcell"
ROUTE_ERRORS = "detailedroute__route__drc_errors"


class ReportError(ValueError):
    pass


@dataclass
class Figures:
    setup_slack: float      # ns, worst over the flow's corners
    hold_slack: float       # ns
    violations: int         # left after detailed routing
    die_area: float         # um^2
    core_area: float
    cell_area: float


def metrics(path):
    """One stage's metrics file, as a dictionary; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return data


def number(data, key, source):
    if key not in data:
        raise ReportError(f"{source}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: {key} is {value!r}, not a number")
    return float(value)


# A violation in the router's report begins with its type, followed by its
# layer, sources and box on lines of their own.
_VIOLATION = re.compile(r"^\s*violation type:\s*\S", re.MULTILINE)


def drc_report_count(text):
    """Violations listed in the router's DRC report, which is empty when there are none."""
    count = len(_VIOLATION.findall(text))
    if count == 0 and text.strip():
        raise ReportError("the router's DRC report holds text but no violation that can be read")
    return count


def read(work):
    """The figures of a finished flow run whose WORK_HOME is work."""
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    final = metrics(logs / "6_report.json")
    route = metrics(logs / "5_2_route.json")
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise ReportError(f"{drc}: no such report")

    errors = number(route, ROUTE_ERRORS, "5_2_route.json")
    listed = drc_report_count(drc.read_text())
    if errors != round(errors) or errors < 0:
        raise ReportError(f"5_2_route.json: {ROUTE_ERRORS} is {errors}, not a count")
    if listed != errors:
        raise ReportError(f"the router counted {errors:.0f} violations and its report lists {listed}")

    return Figures(setup_slack=number(final, SETUP_SLACK, "6_report.json"),
                   hold_slack=number(final, HOLD_SLACK, "6_report.json"),
                   violations=int(errors),
                   die_area=number(final, DIE_AREA, "6_report.json"),
                   core_area=number(final, CORE_AREA, "6_report.json"),
                   cell_area=number(final, CELL_AREA, "6_report.json"))
