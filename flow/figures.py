#!/usr/bin/env python3
"""Routed figures of the sequencer flow: worst slack at each corner and the router's violations."""
import re
import sys

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")


class ReportError(Exception):
    pass


def from_file(path, parse, *args):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")
    try:
        return parse(text, *args)
    except ReportError as error:
        raise ReportError(f"{path}: {error}")


def worst_slack(text, path_type, corner):
    """Least slack over the paths of a report_checks listing, each of the given type and corner."""
    slacks, types, corners = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        if "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"line {number}: unparsed slack line: {line.strip()}")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"line {number}: slack sign disagrees with its verdict")
            slacks.append(value)
        elif line.startswith("Path Type:"):
            types.append(line.split(":", 1)[1].strip())
        elif line.startswith("Corner:"):
            corners.append(line.split(":", 1)[1].strip())
    if not slacks:
        raise ReportError("no path with a slack")
    if len(types) != len(slacks) or len(corners) != len(slacks):
        raise ReportError("paths and slack lines do not pair up")
    if any(t != path_type for t in types) or any(c != corner for c in corners):
        raise ReportError(f"expected {path_type} paths at the {corner} corner only")
    return min(slacks)


def route_violations(text):
    """Violations after the detailed router's last iteration."""
    counts = [int(m.group(1)) for m in map(VIOLATIONS.match, text.splitlines()) if m]
    if not counts:
        raise ReportError("no violation count from the detailed router")
    return counts[-1]


def main(argv):
    if len(argv) != 4:
        print("usage: figures.py SETUP_REPORT HOLD_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        setup = from_file(argv[1], worst_slack, "max", "slow")
        hold = from_file(argv[2], worst_slack, "min", "fast")
        violations = from_file(argv[3], route_violations)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 2
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
