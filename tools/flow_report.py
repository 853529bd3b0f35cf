#!/usr/bin/env python3
"""Worst slacks and route violations of the logic flow"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
LINE = re.compile(r"^(\w+) = (\S+)$")


class ReportError(Exception):
    pass


def read_report(path, keys):
    """The key = value lines of one report, every key in keys exactly once."""
    print(f"flow_report: reading {path}", file=sys.stderr)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({error})") from error
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match or match.group(1) not in keys:
            raise ReportError(f"{path}:{number}: unparsed line {line.strip()!r}")
        key, value = match.groups()
        if key in values:
            raise ReportError(f"{path}:{number}: {key} given twice")
        values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return values


def slack(path, values, key):
    try:
        value = float(values[key])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{path}: {key} is not a number of ns ({values[key]!r})")
    return value


def corner_slacks(folder, corner):
    """Setup and hold slack in ns from the timing report of one corner."""
    path = folder / f"{corner}.rpt"
    values = read_report(path, ("corner", "setup_slack_ns", "hold_slack_ns"))
    if values["corner"] != corner:
        raise ReportError(f"{path}: holds the {values['corner']} corner, not {corner}")
    return slack(path, values, "setup_slack_ns"), slack(path, values, "hold_slack_ns")


def route_violations(folder):
    path = folder / "route.rpt"
    text = read_report(path, ("route_violations",))["route_violations"]
    if not text.isdigit():
        raise ReportError(f"{path}: route_violations is not a count ({text!r})")
    return int(text)


def summary(folder):
    """Worst setup and hold slack over the corners, and the route violations."""
    slacks = {corner: corner_slacks(folder, corner) for corner in CORNERS}
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return setup, hold, route_violations(folder)


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py REPORT_FOLDER", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = summary(Path(argv[1]))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
