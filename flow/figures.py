import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
ELECTRICAL = ("max_slew", "max_cap", "max_fanout")


class FigureError(Exception):
    pass


# READERS

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"{path}: cannot be read ({error.strerror})")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error.msg} at line {error.lineno})")
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FigureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is {value!r}, not a number")
    if abs(value) > 1e9:
        raise FigureError(f"{path}: {key} is {value!r}, which no path of the design can give")
    return float(value)


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FigureError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


# SLACK

def worst_slack(metrics, check, path):
    """Worst of the corners' own slacks, which must agree with the flow's worst."""
    by_corner = {corner: number(metrics, f"finish__timing__{check}__ws__corner:{corner}", path)
                 for corner in CORNERS}
    worst = min(by_corner.values())
    overall = number(metrics, f"finish__timing__{check}__ws", path)
    if abs(worst - overall) > 1e-3:
        raise FigureError(f"{path}: the corners' worst {check} slack {worst} is not the flow's {overall}")
    return worst, by_corner


# VIOLATIONS

def routing_violations(path):
    text = read_text(path)
    entries = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and entries == 0:
        raise FigureError(f"{path}: holds no violation entry but is not empty")
    return entries


def antenna_violations(path):
    text = read_text(path)
    nets = len(re.findall(r"^Net: \S+", text, re.MULTILINE))
    if text.strip() and nets == 0:
        raise FigureError(f"{path}: holds no violating net but is not empty")
    return nets


def violations(report, route, drc_report, antenna_report, report_path, route_path):
    # The report files and the router's metrics come from the same run; the larger count is
    # taken where both give one.
    routing = max(routing_violations(drc_report), count(route, "detailedroute__route__drc_errors", route_path))
    antenna = max(antenna_violations(antenna_report),
                  count(route, "detailedroute__antenna__violating__nets", route_path))
    electrical = sum(count(report, f"finish__timing__drv__{kind}", report_path) for kind in ELECTRICAL)
    return routing, antenna, electrical


def figures(report_path, route_path, drc_path, antenna_path):
    report = read_metrics(report_path)
    route = read_metrics(route_path)
    setup, setup_by_corner = worst_slack(report, "setup", report_path)
    hold, hold_by_corner = worst_slack(report, "hold", report_path)
    routing, antenna, electrical = violations(report, route, drc_path, antenna_path, report_path, route_path)
    lines = [f"setup_slack_{corner}_ns = {setup_by_corner[corner]:.3f}" for corner in CORNERS]
    lines += [f"hold_slack_{corner}_ns = {hold_by_corner[corner]:.3f}" for corner in CORNERS]
    lines += [
        f"routing_violations = {routing}",
        f"antenna_violations = {antenna}",
        f"electrical_violations = {electrical}",
        f"setup_slack_ns = {setup:.3f}",
        f"hold_slack_ns = {hold:.3f}",
        f"violations = {routing + antenna + electrical}",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Slack and violation figures of a stock flow run.")
    parser.add_argument("report", help="6_report.json")
    parser.add_argument("route", help="5_2_route.json")
    parser.add_argument("drc", help="5_route_drc.rpt")
    parser.add_argument("antennas", help="drt_antennas.log")
    args = parser.parse_args()
    try:
        lines = figures(args.report, args.route, args.drc, args.antennas)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
