"""Figures of the control logic's run through the stock OpenROAD flow."""

import json
import math
import re
from pathlib import Path

from kowlane.measure import MeasurementError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# corners.tcl writes slacks to 0.1 ps, and the metrics keep full precision
ROUNDING_NS = 1e-4

CORNER_LINE = re.compile(r"(setup|hold) (\S+) (-?\d+(?:\.\d+)?)")


def corner_slacks(path):
    """Worst slack of each check at each corner, in ns, from 6_finish_corners.rpt."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no per-corner report")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != "unit ns":
        raise MeasurementError(f"{path}: the first line must be 'unit ns'")

    slacks = {}
    for line in lines[1:]:
        match = CORNER_LINE.fullmatch(line)
        if not match:
            raise MeasurementError(f"{path}: unread line {line!r}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if (check, corner) in slacks:
            raise MeasurementError(f"{path}: {check} at {corner} given twice")
        slacks[(check, corner)] = value

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (check, corner) not in slacks]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return slacks


def metric(path, key):
    """One number from a metrics file that the flow writes for each stage (logs/*.json)."""
    path = Path(path)
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no metrics file") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if key not in metrics:
        raise MeasurementError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    return value


def flow_figures(reports, logs):
    """The bench's figures from one flow run's reports and logs folders.

    The per-corner slacks must agree with the final stage's own worst slack over both
    corners, so a report written from the wrong session or corner list fails here.
    """
    reports, logs = Path(reports), Path(logs)
    slacks = corner_slacks(reports / "6_finish_corners.rpt")

    for check in CHECKS:
        final = metric(logs / "6_report.json", f"finish__timing__{check}__ws")
        worst = min(slacks[(check, corner)] for corner in CORNERS)
        if abs(worst - final) > ROUNDING_NS:
            raise MeasurementError(
                f"worst {check} slack over the corners is {worst} ns, but the final stage "
                f"reports {final} ns")

    figures = {f"{check}_slack_{corner}_ns": slacks[(check, corner)]
               for corner in CORNERS for check in CHECKS}

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise MeasurementError(f"route violations read as {violations}")
    figures["route_violations"] = int(violations)

    for name, key in (("cells", "finish__design__instance__count__stdcell"),
                      ("core_area_um2", "finish__design__core__area"),
                      ("die_area_um2", "finish__design__die__area")):
        figures[name] = metric(logs / "6_report.json", key)
    return figures
