# -----------------------------------------------------------------------------
# flow_report.py       Routed sequencer figures from the flow's reports
# -----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

from betsinc import MeasurementError

CORNERS = ("slow", "fast")
ROUTE_METRICS = ("detailedroute__route__drc_errors",
                 "detailedroute__antenna__violating__nets")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
WARNING     = re.compile(r"^(Warning|Error|\[WARNING|\[ERROR)\b.*$", re.MULTILINE)


def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""

    # check_setup writes into the same report. A warning there means a path
    # went untimed, so the slack would read too high.
    warning = WARNING.search(text)
    if warning:
        raise MeasurementError(f"the timing setup warns: {warning.group(0).strip()}")

    found = {}
    for check, value in WORST_SLACK.findall(text):
        if check in found:
            raise MeasurementError(f"worst slack {check} is reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise MeasurementError(f"worst slack {check} reads {value!r}") from None

        # OpenSTA reports INF or 1e30 where no path was timed.
        if not math.isfinite(slack) or abs(slack) >= 1e29:
            raise MeasurementError(f"worst slack {check} reads {value}: no path timed")
        found[check] = slack

    missing = {"max", "min"} - found.keys()
    if missing:
        raise MeasurementError(f"no worst slack {', '.join(sorted(missing))} in the report")
    return found["max"], found["min"]


def route_violations(metrics):
    """Detailed-route DRC errors and antenna nets, from the route stage's metrics."""
    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise MeasurementError(f"route metrics have no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasurementError(f"route metric {key} reads {value!r}")
        total += value
    return total


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    work = Path(work)
    metrics_path = work / "logs/sky130hd/sequencer/base/5_2_route.json"
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{metrics_path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{metrics_path} holds no metrics")

    result = {"route_violations": route_violations(metrics)}
    for corner in CORNERS:
        setup, hold = worst_slacks(read_text(work / f"slack_{corner}.rpt"))
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m betsinc.flow_report",
        description="Print the routed sequencer's violations and slack.")
    parser.add_argument("work", help="the flow's work folder (build/flow)")
    options = parser.parse_args(arguments)

    try:
        result = figures(options.work)
    except MeasurementError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {result['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {result[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {result[f'hold_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
