#!/usr/bin/env python3
import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
DRC_LINE = re.compile(r"violation type: .+|srcs: .*|bbox = .+ on Layer \S+")
POWER_TOTAL = re.compile(r"Total((?:\s+\S+){4})\s+\S+%")


class ReportError(ValueError):
    pass


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{word}' is not a finite number")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


# SLACK
def slacks(text, where):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for line in filter(None, map(str.strip, text.splitlines())):
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise ReportError(f"{where}: unexpected line '{line}'")
        if match[1] in found:
            raise ReportError(f"{where}: two {match[1]} slacks")
        found[match[1]] = number(match[2], where)
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise ReportError(f"{where}: no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


# COUNTS
def counts(text, names, where):
    """Named violation counts, one 'name count' line each, written by the flow's sign-off script."""
    found = {}
    for line in filter(None, map(str.strip, text.splitlines())):
        words = line.split()
        if len(words) != 2 or words[0] not in names or not words[1].isdigit():
            raise ReportError(f"{where}: unexpected line '{line}'")
        if words[0] in found:
            raise ReportError(f"{where}: two counts of {words[0]}")
        found[words[0]] = int(words[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{where}: no count of {', '.join(missing)}")
    return found


def router_drc(text, where):
    """Markers in a report of the router's DRC checker. An empty report has none."""
    markers = 0
    for line in filter(None, map(str.strip, text.splitlines())):
        if not DRC_LINE.fullmatch(line):
            raise ReportError(f"{where}: unexpected line '{line}'")
        markers += line.startswith("violation type:")
    return markers


def klayout_drc(text, where):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{where}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{where}: not a KLayout report database with items")
    return len(items.findall("item"))


# POWER
def total_power_uw(text, where):
    """Total power from report_power, in uW."""
    if "(Watts)" not in text:
        raise ReportError(f"{where}: no power table in watts")
    totals = [match for match in map(POWER_TOTAL.fullmatch, map(str.strip, text.splitlines())) if match]
    if len(totals) != 1:
        raise ReportError(f"{where}: {len(totals)} total rows in the power table")
    watts = number(totals[0][1].split()[3], where)
    if watts <= 0:
        raise ReportError(f"{where}: total power of {watts} W")
    return watts * 1e6


# FIGURES
def figures(folder):
    folder = Path(folder)
    result = {}

    # VIOLATIONS
    # The router's DRC markers on the final layout, the flow's KLayout DRC markers on its
    # GDS, the nets that break the antenna rule, and the pins over a slew, capacitance or
    # fanout limit at the slow and at the fast corner, each corner counted apart.
    layout = counts(read(folder / "typical.checks"), ("antenna_nets",), "typical.checks")
    result["drc_violations"] = router_drc(read(folder / "drc.rpt"), "drc.rpt")
    result["gds_drc_violations"] = klayout_drc(read(folder / "drc.lyrdb"), "drc.lyrdb")
    result["antenna_violations"] = layout["antenna_nets"]
    electrical = 0
    for corner in CORNERS:
        name = f"{corner}.checks"
        electrical += sum(counts(read(folder / name), ELECTRICAL, name).values())
    result["electrical_violations"] = electrical
    result["violations"] = (result["drc_violations"] + result["gds_drc_violations"] + result["antenna_violations"]
                            + electrical)

    # SLACK
    for corner in CORNERS:
        setup, hold = slacks(read(folder / f"{corner}.slack"), f"{corner}.slack")
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        result[f"slack_{corner}_ns"] = min(setup, hold)

    # POWER
    result["power_uw"] = total_power_uw(read(folder / "typical.power"), "typical.power")
    return result


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Sign-off figures of the controller from the flow's reports.")
    parser.add_argument("folder", type=Path, help="folder of the reports that flow/signoff.tcl wrote")
    options = parser.parse_args(argv)

    try:
        result = figures(options.folder)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
