"""Figures of the stock OpenROAD flow of sar_logic, read from its route log and slack reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"^[-+]?\d+(\.\d*)?([eE][-+]?\d+)?$")

# OpenSTA gives a slack of 1e30 where no path is constrained, so anything near that is no result
LARGEST_SLACK_NS = 1000.0


class FigureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(log_path, metrics_path):
    lines = [line.strip() for line in read_text(log_path).splitlines() if "Number of violations" in line]
    if not lines:
        raise FigureError(f"{log_path} has no 'Number of violations' line")
    match = VIOLATIONS.search(lines[-1])
    if not match:
        raise FigureError(f"{log_path}: can't read '{lines[-1]}'")
    count = int(match.group(1))

    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics_path} is not JSON: {error}") from None
    reported = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(reported, int) or isinstance(reported, bool):
        raise FigureError(f"{metrics_path} has no integer detailedroute__route__drc_errors")
    if reported != count:
        raise FigureError(f"{log_path} ends with {count} violations but {metrics_path} has {reported}")
    return count


def slack(text, name):
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            found.append(match.group(2))
        elif line.strip().startswith(name):
            raise FigureError(f"can't read '{line.strip()}'")
    if len(found) != 1:
        raise FigureError(f"{name} is printed {len(found)} times, not once")
    if not NUMBER.match(found[0]):
        raise FigureError(f"{name} = {found[0]} is not a number")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FigureError(f"{name} = {found[0]} is no constrained slack")
    return value


def corner_slacks(path, corner):
    text = read_text(path)
    return {kind: slack(text, f"{kind}_slack_{corner}_ns") for kind in ("setup", "hold")}


def worse(first, second):
    return min(first, second)


def figures(route_log, route_metrics, slack_logs, seconds):
    if not math.isfinite(seconds) or seconds <= 0:
        raise FigureError(f"the flow's wall time of {seconds} s is not a duration")
    slacks = {corner: corner_slacks(slack_logs[corner], corner) for corner in CORNERS}
    result = {
        "route_violations": route_violations(route_log, route_metrics),
        "setup_slack_ns": worse(slacks["slow"]["setup"], slacks["fast"]["setup"]),
        "hold_slack_ns": worse(slacks["slow"]["hold"], slacks["fast"]["hold"]),
    }
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            result[f"{kind}_slack_{corner}_ns"] = slacks[corner][kind]
    result["flow_minutes"] = seconds / 60
    return result


def format_figures(result):
    lines = []
    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}" if name.endswith("_ns") else f"{value:.2f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--slow", required=True, help="slack report of the slow corner")
    parser.add_argument("--fast", required=True, help="slack report of the fast corner")
    parser.add_argument("--seconds", required=True, type=float, help="wall time of the flow")
    args = parser.parse_args(argv)
    try:
        result = figures(args.route_log, args.route_metrics, {"slow": args.slow, "fast": args.fast}, args.seconds)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(format_figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
