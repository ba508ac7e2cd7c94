"""Slack and violation figures of the routed control block, from the reports of make flow."""

import argparse
import json
import math
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "golrin_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"

# OpenSTA prints 1e30 for a corner with no timed path.
SLACK_LIMIT_NS = 1e6

# The clock gate's enable, timed by the gate's own Liberty check against clk
GATE_ENDPOINT = "Endpoint: gate (rising clock gating-check end-point clocked by clk)"
GATE_LAUNCH = "gate/GCLK (sg13g2_lgcp_1)"
PATH_TYPES = {"max": "setup", "min": "hold"}


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def read_corner_slack(path):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        where = f"{path}:{number}"
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{where}: unreadable line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{where}: slack {fields[2]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise ReportError(f"{where}: no path timed for {fields[1]} at {fields[0]}")
        key = (fields[0], fields[1])
        if key in slack:
            raise ReportError(f"{where}: second {fields[1]} slack for {fields[0]}")
        slack[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return {check: min(slack[corner, check] for corner in CORNERS) for check in CHECKS}


def read_clock_gate_check(path):
    """Fails unless the gate's enable has a clock gating setup and hold check at each corner,
    on paths launched by flops that the gate clocks."""
    found = set()
    for number, block in enumerate(read_text(path).split("Startpoint:")[1:], 1):
        lines = [line.strip() for line in block.splitlines()]
        fields = dict(line.split(": ", 1) for line in lines if line.startswith(("Path Type:", "Corner:")))
        check = PATH_TYPES.get(fields.get("Path Type"))
        corner = fields.get("Corner")
        if check is None or corner not in CORNERS:
            raise ReportError(f"{path}: path {number} has no corner or path type")
        if GATE_ENDPOINT not in lines:
            raise ReportError(f"{path}: path {number} does not end at the gate's clock gating check")
        if not any(line.endswith(GATE_LAUNCH) for line in lines):
            raise ReportError(f"{path}: path {number} is not launched through the clock gate")
        found.add((corner, check))

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise ReportError(f"{path}: no clock gating check for {', '.join(missing)}")


def count_route_drc(path):
    """Violations that the detailed router lists in its DRC report."""
    count = 0
    boxed = True
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        field = line.strip()
        if line.startswith("violation type:"):
            if not boxed:
                raise ReportError(f"{where}: violation {count} has no bbox")
            count += 1
            boxed = False
        elif count and line[0] in " \t" and field.startswith("srcs:"):
            continue
        elif count and line[0] in " \t" and field.startswith("bbox = (") and " on Layer " in field:
            boxed = True
        else:
            raise ReportError(f"{where}: unreadable line {line!r}")
    if not boxed:
        raise ReportError(f"{path}: violation {count} has no bbox")
    return count


def read_route_metrics(path):
    """DRC and antenna counts from the routing step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    counts = {}
    for key in (DRC_METRIC, ANTENNA_METRIC):
        value = metrics.get(key)
        if value is None:
            raise ReportError(f"{path}: no {key}")
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = value
    return counts


def flow_figures(work):
    reports = Path(work, "reports", PLATFORM, DESIGN, VARIANT)
    logs = Path(work, "logs", PLATFORM, DESIGN, VARIANT)

    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    read_clock_gate_check(reports / "6_clock_gate.rpt")
    drc = count_route_drc(reports / "5_route_drc.rpt")
    metrics = read_route_metrics(logs / "5_2_route.json")

    # A report left from an earlier iteration or run disagrees with the metrics.
    if drc != metrics[DRC_METRIC]:
        raise ReportError(f"the DRC report lists {drc} violations and the route metrics "
                          f"{metrics[DRC_METRIC]}")
    antenna = metrics[ANTENNA_METRIC]
    antenna_report = reports / "drt_antennas.log"
    listed = bool(read_text(antenna_report).strip())
    if listed != (antenna > 0):
        raise ReportError(f"{antenna_report} and the route metrics ({antenna} nets) disagree")

    return {
        "setup_slack_ns": slack["setup"],
        "hold_slack_ns": slack["hold"],
        "violations": drc + antenna,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow, such as build/flow")
    args = parser.parse_args(argv)

    try:
        figures = flow_figures(args.work)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
