#!/usr/bin/env python3
# Usage: flow_figures.py --corner NAME STA_LOG [--corner NAME STA_LOG ...] --route ROUTE_JSON
# Prints the worst setup and hold slack over the corners' final_sta.tcl logs, and the violations
# that the flow's detailed route left (its 5_2_route.json metrics).
import argparse
import json
import math
import re
import sys

LINE = re.compile(r"^(corner|setup_slack_ns|hold_slack_ns) = (\S+)$")
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA gives a huge slack where no path is constrained.
NO_PATH_NS = 1e6


class Failure(Exception):
    pass


def read_corner(name, path):
    try:
        with open(path) as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        key, text = match.groups()
        if key in found:
            raise Failure(f"{path}: {key} is given twice")
        found[key] = text
    for key in ("corner", "setup_slack_ns", "hold_slack_ns"):
        if key not in found:
            raise Failure(f"{path}: no {key} line")
    if found["corner"] != name:
        raise Failure(f"{path}: corner {found['corner']}, not {name}")
    slacks = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slack = float(found[key])
        except ValueError:
            raise Failure(f"{path}: {key} = {found[key]} is not a number")
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise Failure(f"{path}: {key} = {found[key]}: no constrained path")
        slacks[key] = slack
    return slacks


def read_route(path):
    try:
        with open(path) as metrics:
            data = json.load(metrics)
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    except ValueError:
        raise Failure(f"{path}: not JSON")
    if not isinstance(data, dict) or ROUTE_KEY not in data:
        raise Failure(f"{path}: no {ROUTE_KEY}")
    count = data[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise Failure(f"{path}: {ROUTE_KEY} = {count!r} is not a count")
    return count


def main(argv):
    parser = argparse.ArgumentParser(prog="flow_figures.py")
    parser.add_argument("--corner", nargs=2, action="append", metavar=("NAME", "STA_LOG"), required=True)
    parser.add_argument("--route", metavar="ROUTE_JSON", required=True)
    args = parser.parse_args(argv)
    names = [name for name, _ in args.corner]
    if len(set(names)) != len(names):
        raise Failure("a corner is given twice")

    corners = {name: read_corner(name, path) for name, path in args.corner}
    violations = read_route(args.route)
    for name, slacks in corners.items():
        print(f"{name}: setup {slacks['setup_slack_ns']:.4f} ns, hold {slacks['hold_slack_ns']:.4f} ns",
              file=sys.stderr)

    print(f"setup_slack_ns = {min(s['setup_slack_ns'] for s in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(s['hold_slack_ns'] for s in corners.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as failure:
        print(f"flow_figures.py: {failure}", file=sys.stderr)
        sys.exit(1)
