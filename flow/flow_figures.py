import argparse
import math
import re
import sys

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
TIME_UNIT = re.compile(r"^\s*time (\S+)\s*$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
PROBLEM = re.compile(r"^(Error|\[ERROR|Warning: There (is|are)|.*unconstrained)", re.IGNORECASE)


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


# TIMING

def worst_slack(text, check):
    """Worst slack in ns of one OpenSTA run with report_worst_slack -max or -min."""
    lines = text.splitlines()
    problems = [line for line in lines if PROBLEM.match(line)]
    if problems:
        raise ReportError(f"OpenSTA reported: {problems[0]}")
    units = [match.group(1) for match in map(TIME_UNIT.match, lines) if match]
    if units != ["1ns"]:
        raise ReportError(f"time unit {units}, expected one 1ns")
    found = [match for match in map(WORST_SLACK.match, lines) if match]
    if len(found) != 1 or found[0].group(1) != check:
        raise ReportError(f"{len(found)} worst slack lines for {check}, expected one")
    try:
        slack = float(found[0].group(2))
    except ValueError:
        raise ReportError(f"unreadable worst slack {found[0].group(2)}") from None
    if not math.isfinite(slack):
        raise ReportError(f"worst slack {slack}: no constrained path")

    # The worst slack must be that of the worst reported path.
    paths = [float(match.group(1)) for match in map(PATH_SLACK.match, lines) if match]
    if not paths:
        raise ReportError("no timing path reported")
    if abs(min(paths) - slack) > 1e-3:
        raise ReportError(f"worst slack {slack} differs from the worst path's {min(paths)}")
    return slack


# ROUTING

def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise ReportError(f"no {what} count in the routing log")
    return int(found[-1])


def route_violations(log_text, drc_text):
    """Detailed routing DRC violations plus antenna violations after routing."""
    drc = last_count(ROUTE_VIOLATIONS, log_text, "detailed routing violation")
    entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if entries != drc:
        raise ReportError(f"the DRC report lists {entries} violations and the log {drc}")
    return drc + last_count(ANTENNA_NETS, log_text, "antenna net")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--setup", required=True, help="OpenSTA log at the slow corner")
    parser.add_argument("--hold", required=True, help="OpenSTA log at the fast corner")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True, help="detailed routing DRC report")
    options = parser.parse_args(arguments)
    try:
        setup = worst_slack(read(options.setup), "max")
        hold = worst_slack(read(options.hold), "min")
        violations = route_violations(read(options.route_log), read(options.drc))
    except ReportError as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
