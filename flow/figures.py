#!/usr/bin/env python3
import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
MARKERS = ("route_drc", "antenna_nets", "unrouted_nets", "placement")
ROUTED = ("failures", "unknown_outputs")

SLACK_LINE = re.compile(r"^slack (setup|hold) (\S+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
MARKER_LINE = re.compile(r"^marker (\S+) (\d+)$")
ROUTED_LINE = re.compile(r"^(failures|unknown_outputs) = (\d+)$")

# A slack this large means that no path was timed.
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def read_slacks(path, corner):
    """Setup and hold slack in ns of one corner's timing log."""
    slacks = {}
    for line in read_text(path).splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, found_corner, value = match.groups()
        if found_corner != corner:
            raise ReportError(f"{path}: slack of corner {found_corner}, expected {corner}")
        if kind in slacks:
            raise ReportError(f"{path}: {kind} slack given twice")
        slacks[kind] = float(value)
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise ReportError(f"{path}: no {kind} slack")
        if abs(slacks[kind]) >= UNTIMED_NS:
            raise ReportError(f"{path}: {kind} slack {slacks[kind]} ns, so no path was timed")
    return slacks


def worst_slacks(logs):
    """Worst setup and hold slack over the corners, from {corner: log}."""
    missing = [corner for corner in CORNERS if corner not in logs]
    if missing:
        raise ReportError(f"no timing log for {', '.join(missing)}")
    slacks = [read_slacks(path, corner) for corner, path in logs.items()]
    return min(s["setup"] for s in slacks), min(s["hold"] for s in slacks)


def read_markers(path):
    """Counts of the final database's markers, by kind."""
    counts = {}
    for line in read_text(path).splitlines():
        match = MARKER_LINE.match(line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
    missing = [name for name in MARKERS if name not in counts]
    if missing:
        raise ReportError(f"{path}: no count of {', '.join(missing)}")
    return counts


def is_density(description):
    text = description.lower()
    return "density" in text or "coverage ratio" in text


def read_drc(path):
    """KLayout DRC markers of the final GDS, as (other, density) counts."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from error
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    descriptions = {}
    for category in categories.iter("category"):
        descriptions[category.findtext("name", "").strip("'")] = category.findtext("description", "")
    other = density = 0
    for item in items.findall("item"):
        name = item.findtext("category", "").strip("'")
        # A marker of a rule that the report does not describe counts as a violation.
        if is_density(descriptions.get(name, "")):
            density += 1
        else:
            other += 1
    return other, density


def read_routed(path):
    """Failures and unknown outputs of the testbench on the routed netlist."""
    counts = {}
    for line in read_text(path).splitlines():
        match = ROUTED_LINE.match(line.strip())
        if match:
            if match.group(1) in counts:
                raise ReportError(f"{path}: {match.group(1)} given twice")
            counts[match.group(1)] = int(match.group(2))
    missing = [name for name in ROUTED if name not in counts]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}, so the testbench did not finish")
    return counts


def figures(timing, markers, drc, routed):
    setup, hold = worst_slacks(timing)
    counts = read_markers(markers)
    drc_other, drc_density = read_drc(drc)
    routed_counts = read_routed(routed)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": sum(counts[name] for name in MARKERS) + drc_other,
        "density_markers": drc_density,
        "routed_failures": routed_counts["failures"],
        "routed_unknown_outputs": routed_counts["unknown_outputs"],
    }


def corner_log(text):
    corner, _, path = text.partition("=")
    if not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE, got {text}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack, markers and testbench results of the routed sequencer.")
    parser.add_argument("--timing", type=corner_log, action="append", required=True,
                        metavar="CORNER=FILE")
    parser.add_argument("--markers", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--routed", required=True)
    args = parser.parse_args(argv)
    try:
        values = figures(dict(args.timing), args.markers, args.drc, args.routed)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
