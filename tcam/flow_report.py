"""Figures of the tcam_ctrl flow: worst setup and hold slack over the slow and fast corners, and route violations.

Run by flow/run.sh (python3 -m tcam.flow_report) on the OpenSTA report of each corner and on the detailed router's
log and violation report. A missing, garbled or incomplete report raises, so the bench fails.
"""

import argparse
import math
import re
import sys
from pathlib import Path

WORST_SLACK = re.compile(r"^worst slack (\S+) (\S+)\s*$", re.MULTILINE)
VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
VIOLATION_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
TOOL_ERROR = re.compile(r"^\[ERROR |^Error:", re.MULTILINE)


class ReportError(RuntimeError):
    pass


def worst_slacks(text, name="timing report"):
    """The (setup, hold) worst slack in ns from report_worst_slack -max and -min."""
    if TOOL_ERROR.search(text):
        raise ReportError(f"{name} holds a tool error")
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side not in ("max", "min"):
            raise ReportError(f"{name}: unknown slack side {side}")
        if side in found:
            raise ReportError(f"{name}: two worst {side} slacks")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{name}: worst {side} slack '{value}' is not a number") from None
        # an infinite slack means that no path was timed
        if not math.isfinite(slack):
            raise ReportError(f"{name}: worst {side} slack is {value}")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{name}: no worst {side} slack")
    return found["max"], found["min"]


def route_violations(log_text, drc_text):
    """The final violation count of the detailed router, which its report must list entry by entry."""
    counts = [(match.start(), int(match.group(1))) for match in VIOLATION_COUNT.finditer(log_text)]
    if not counts:
        raise ReportError("the route log has no violation count")
    done = log_text.rfind(ROUTE_DONE)
    if done < counts[-1][0]:
        raise ReportError("the route log ends before detailed routing completed")
    final = counts[-1][1]
    listed = len(VIOLATION_ENTRY.findall(drc_text))
    if listed != final:
        raise ReportError(f"the route log counts {final} violations and the report lists {listed}")
    return final


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(slow_report, fast_report, route_log, drc_report):
    slow = worst_slacks(read(slow_report), "slow corner report")
    fast = worst_slacks(read(fast_report), "fast corner report")
    return {
        "setup_slack_ns": min(slow[0], fast[0]),
        "hold_slack_ns": min(slow[1], fast[1]),
        "route_violations": route_violations(read(route_log), read(drc_report)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tcam.flow_report")
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.slow, arguments.fast, arguments.route_log, arguments.drc)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
