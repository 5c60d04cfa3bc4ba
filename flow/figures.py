"""Print the flow's figures from its timing report and detailed-routing log."""
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read_slacks(text):
    slacks = {}
    for corner, check, value in re.findall(r"^slack (\S+) (\S+) (\S+)$", text, re.M):
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{corner} {check} slack is not a number: {value}")
        # an unconstrained corner reports an infinite slack
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise ReportError(f"{corner} {check} slack {value} times no path")
        slacks[corner, check] = slack
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return slacks


def read_count(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"no {what}")
    return int(found[-1])


def figures(report_text, route_text):
    slacks = read_slacks(report_text)
    if read_count(r"^routed (\d+)$", report_text, "routing state") != 1:
        raise ReportError("the design has unrouted nets")
    antennas = read_count(r"^antennas (\d+)$", report_text, "antenna count")
    router_violations = read_count(
        r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_text,
        "violation count from the detailed router")
    return {
        "setup_slack_ns": min(slacks[c, "setup"] for c in CORNERS),
        "hold_slack_ns": min(slacks[c, "hold"] for c in CORNERS),
        "route_violations": router_violations + antennas,
    }


def main(report_path, route_path):
    with open(report_path) as report, open(route_path) as route:
        try:
            values = figures(report.read(), route.read())
        except ReportError as error:
            print(f"{report_path}: {error}", file=sys.stderr)
            return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
