#!/usr/bin/env python3
"""Routing violations and worst slacks of the sequencer's OpenROAD run."""

import json
import re
import sys
from pathlib import Path

RUN = "sky130hd/krelog_seq/base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def metric(metrics, key, where):
    if key not in metrics:
        raise ReportError(f"{where} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"{where}: {key} is not a number ({value!r})")
    return value


def load_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    except ValueError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def summarise(work):
    work = Path(work)
    logs = work / "logs" / RUN
    reports = work / "reports" / RUN
    results = work / "results" / RUN

    # Routing and antenna violations
    route_json = logs / "5_2_route.json"
    route = load_json(route_json)
    violations = metric(route, "detailedroute__route__drc_errors", route_json)
    violations += metric(route, "detailedroute__antenna__violating__nets", route_json)

    # Worst slacks over the corners loaded together
    final_json = logs / "6_report.json"
    final = load_json(final_json)
    setup = metric(final, "finish__timing__setup__ws", final_json)
    hold = metric(final, "finish__timing__hold__ws", final_json)

    # Both corners timed, with the derates in force
    finish = read_text(reports / "6_finish.rpt")
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}$", finish, re.MULTILINE):
            raise ReportError(f"6_finish.rpt shows no path at the {corner} corner")
    sdc = read_text(results / "6_1_fill.sdc")
    for side, factor in (("early", 0.95), ("late", 1.05)):
        found = re.search(rf"set_timing_derate\s+-{side}\s+([0-9.]+)", sdc)
        if not found or abs(float(found.group(1)) - factor) > 1e-6:
            raise ReportError(f"final SDC lacks the {side} derate of {factor}")

    return {"violations": int(violations), "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: seq_report.py FLOW_WORK_HOME", file=sys.stderr)
        return 2
    print(f"seq_report: reading {argv[0]}")
    try:
        figures = summarise(argv[0])
    except ReportError as error:
        print(f"seq_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
