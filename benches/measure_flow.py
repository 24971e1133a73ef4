"""Figures of the routed controller logic from the flow's timing reports and metrics.

Usage: python3 benches/measure_flow.py WORK_FOLDER
"""
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
FLOW_PATH = os.path.join("asap7", "ilona_ctrl", "base")

UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
UNIT_LINE = re.compile(r"^\s*time\s+1(fs|ps|ns|us)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")


def read_timing(path, corner):
    """Worst setup and hold slack in ns of one corner's summary, written by flow/timing.tcl."""
    try:
        with open(path) as report:
            lines = report.read().splitlines()
    except OSError as error:
        raise ValueError("no timing report for the %s corner: %s" % (corner, error)) from error
    if not lines or lines[0].strip() != "corner %s" % corner:
        raise ValueError("%s is not the report of the %s corner" % (path, corner))

    scale = None
    slack = {}
    for line in lines[1:]:
        unit = UNIT_LINE.match(line)
        if unit:
            if scale is not None:
                raise ValueError("%s gives the time unit twice" % path)
            scale = UNITS[unit.group(1)]
            continue
        found = SLACK_LINE.match(line)
        if found:
            kind, text = found.groups()
            if kind in slack:
                raise ValueError("%s gives the worst %s slack twice" % (path, kind))
            try:
                value = float(text)
            except ValueError:
                raise ValueError("%s: worst %s slack is not a number: %r" % (path, kind, text)) from None
            if not math.isfinite(value):
                raise ValueError("%s: worst %s slack is %r, so no path was timed" % (path, kind, text))
            slack[kind] = value
        elif line.startswith("worst slack"):
            raise ValueError("%s: unreadable line %r" % (path, line))
    if scale is None:
        raise ValueError("%s gives no time unit" % path)
    for kind in ("max", "min"):
        if kind not in slack:
            raise ValueError("%s gives no worst %s slack" % (path, kind))
    return slack["max"] * scale, slack["min"] * scale


def worst_slack(corners):
    """Worst setup and worst hold slack over corners, a dict of corner to (setup, hold)."""
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ValueError("no timing of the %s corner" % " and ".join(missing))
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def read_metrics(path):
    try:
        with open(path) as metrics:
            return json.load(metrics)
    except (OSError, ValueError) as error:
        raise ValueError("cannot read the flow's metrics %s: %s" % (path, error)) from error


def metric(metrics, key, path):
    if key not in metrics:
        raise ValueError("%s holds no %s" % (path, key))
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError("%s: %s is %r, not a number" % (path, key, value))
    return value


def route_violations(metrics_path, drc_path):
    """The detailed router's violations of the final route, which its report must list alike."""
    count = metric(read_metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if count != int(count) or count < 0:
        raise ValueError("%s: %r violations is not a count" % (metrics_path, count))
    try:
        with open(drc_path) as report:
            listed = sum(1 for line in report if line.startswith("violation type:"))
    except OSError as error:
        raise ValueError("no detailed-route violation report: %s" % error) from error
    if listed != count:
        raise ValueError("%s lists %d violations where the metrics give %d" % (drc_path, listed, count))
    return int(count)


def design_figures(path):
    """Logic cells (taps and fill left out), core area in um2 and utilisation in % of the final design."""
    metrics = read_metrics(path)
    cells = metric(metrics, "finish__design__instance__count__stdcell", path)
    taps = metric(metrics, "finish__design__instance__count__class:tap_cell", path)
    area = metric(metrics, "finish__design__core__area", path)
    utilisation = metric(metrics, "finish__design__instance__utilization", path)
    return int(cells - taps), area, 100 * utilisation


def main():
    if len(sys.argv) != 2:
        print("usage: measure_flow.py WORK_FOLDER", file=sys.stderr)
        return 2
    work = sys.argv[1]
    reports = os.path.join(work, "reports", FLOW_PATH)
    logs = os.path.join(work, "logs", FLOW_PATH)

    corners = {}
    for corner in CORNERS:
        corners[corner] = read_timing(os.path.join(reports, "timing_%s.rpt" % corner), corner)
    setup, hold = worst_slack(corners)
    violations = route_violations(os.path.join(logs, "5_2_route.json"), os.path.join(reports, "5_route_drc.rpt"))
    cells, area, utilisation = design_figures(os.path.join(logs, "6_report.json"))

    for corner in CORNERS:
        print("setup_slack_%s_ns = %.4f" % (corner, corners[corner][0]))
        print("hold_slack_%s_ns = %.4f" % (corner, corners[corner][1]))
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("route_violations = %d" % violations)
    print("cells = %d" % cells)
    print("core_area_um2 = %.1f" % area)
    print("utilisation_pct = %.1f" % utilisation)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print("measure_flow: %s" % error, file=sys.stderr)
        sys.exit(1)
