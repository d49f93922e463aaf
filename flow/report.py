# ----------------------------------------------------------------------------
# report.py    Figures of the sequencer flow from its reports
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("max_slew_violations", "max_cap_violations", "max_fanout_violations",
          "antenna_violations")
KEYS = ("corner",) + SLACKS + COUNTS


class ReportError(Exception):
    pass


def read_corner(path):
    """Slacks and violation counts that sta.tcl wrote for one corner."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in KEYS:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        if fields[0] in values:
            raise ReportError(f"{path}:{number}: {fields[0]} is given twice")
        values[fields[0]] = fields[1]
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)}")

    corner = {"corner": values["corner"]}
    for key in SLACKS:
        try:
            corner[key] = float(values[key])
        except ValueError:
            raise ReportError(f"{path}: {key} {values[key]!r} is not a number") from None
        if not math.isfinite(corner[key]):
            raise ReportError(f"{path}: {key} is {values[key]}")
    for key in COUNTS:
        if not values[key].isdigit():
            raise ReportError(f"{path}: {key} {values[key]!r} is not a count")
        corner[key] = int(values[key])
    return corner


def count_route_drc(path):
    """Violations in the detailed router's final DRC report."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    lines = path.read_text().splitlines()
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if count == 0 and any(line.strip() for line in lines):
        raise ReportError(f"{path} is not empty but lists no violation")
    return count


def figures(drc_report, corner_reports):
    """Worst slacks over the corners and the total of every violation."""
    corners = [read_corner(path) for path in corner_reports]
    if not corners:
        raise ReportError("no corner was timed")
    names = [corner["corner"] for corner in corners]
    if len(set(names)) != len(names):
        raise ReportError(f"corners {names} repeat")
    return {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
        "violations": count_route_drc(drc_report)
                      + sum(corner[key] for corner in corners for key in COUNTS),
    }


def main(arguments):
    if len(arguments) < 2:
        print("usage: report.py DRC_REPORT CORNER_FIGURES...", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0], arguments[1:])
    except ReportError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
