#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class BadInput(Exception):
    pass


def seconds(text):
    text = text.strip().lower().removesuffix("s")
    unit = text[-1] if text and text[-1] in SUFFIXES and not text[-1].isdigit() else ""
    try:
        return float(text[: len(text) - len(unit)]) * SUFFIXES[unit]
    except ValueError:
        raise BadInput(f"not a time: {text!r}") from None


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BadInput(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    times = columns.get("time")
    if times is None:
        raise BadInput(f"{path} has no time column")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BadInput(f"{path}: time runs backwards")
    return columns


def column(table, name):
    for key, values in table.items():
        if key == name or key == f"v({name})":
            return values
    raise BadInput(f"the waveform has no column {name}")


def rising_edges(times, values, level):
    """Times at which values cross level upwards, interpolated."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def falling_edges(times, values, level):
    return rising_edges(times, [-value for value in values], -level)


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BadInput(f"{time:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    if len(times) < 2:
        return values[-1]
    index = max(bisect.bisect_left(times, time), 1)
    span = times[index] - times[index - 1]
    share = 0.0 if span == 0 else (time - times[index - 1]) / span
    return values[index - 1] + share * (values[index] - values[index - 1])


def window_max(times, values, start, stop, closed=False):
    inside = [value for time, value in zip(times, values) if start <= time < stop]
    if closed:
        inside.append(value_at(times, values, stop))
    if not inside:
        raise BadInput(f"no samples between {start:g} and {stop:g} s")
    return max(inside)


# HIT TRAINS

def train(table, first, spacing, count, level):
    """Per charge: whether a flag came before the next charge, and the peak of inp - inn.

    The peak is taken before the comparator's first rising edge in the window,
    because the rail step of its own decision reaches the input afterwards.
    """
    times = column(table, "time")
    if first + count * spacing > times[-1] * (1 + 1e-9):
        raise BadInput("the run ends before the last window")
    edges = rising_edges(times, column(table, "hit"), level)
    decisions = rising_edges(times, column(table, "comp"), level)
    difference = [plus - minus for plus, minus in zip(column(table, "inp"), column(table, "inn"))]
    flagged, overdrive = 0, math.inf
    for index in range(count):
        start = first + index * spacing
        stop = start + spacing
        flagged += any(start <= edge < stop for edge in edges)
        decided = min((edge for edge in decisions if start <= edge < stop), default=stop)
        overdrive = min(overdrive, window_max(times, difference, start, decided, closed=decided < stop))
    return {"flagged": flagged, "flags": len(edges), "overdrive_mv": overdrive * 1e3}


# SEQUENCER
# A train passes on zero flags with a dead sequencer, so it must also show the
# wake-up count: rst and pre fall and the capture is armed on counted edges.
SEQUENCE = (("rst", "fall"), ("pre", "fall"), ("armed", "rise"))


def sequence(table, clock_start, period, expected, level):
    """The clock edge after which rst and pre first fall and armed first rises.

    Edge N is at clock_start + N * period, and a change must come within half a
    period of its edge. A change on any other edge, or none, fails.
    """
    times = column(table, "time")
    figures = {}
    for name, way in SEQUENCE:
        crossings = (falling_edges if way == "fall" else rising_edges)(times, column(table, name), level)
        if not crossings:
            raise BadInput(f"{name} never {way}s: the sequencer did not run")
        edge = math.floor((crossings[0] - clock_start) / period)
        late = crossings[0] - clock_start - edge * period
        if edge != expected[name] or late >= period / 2:
            raise BadInput(f"{name} {way}s at {crossings[0] * 1e6:.4f} us, not within half a period "
                           f"after clock edge {expected[name]}: the sequencer did not run as counted")
        figures[f"{name}_edge"] = edge
    return figures


# WAKE FROM SLEEP

def wake(table, release, charge, second_release, quiet_for, blanking, level, quiet=None):
    """Release to the first flag after the charge, every other flag, and the
    error of inp - inn when the blanking ends after each release.

    The blanking ends a fixed count after rst falls. The first wake-up is
    compared with inp - inn just before the charge, the second with the end of
    the hit-free run. The hit-free run is either a run of its own (quiet),
    where every flag before its window ends is false, or follows the charge in
    the same run.
    """
    separate = quiet is not None
    quiet = table if quiet is None else quiet
    times, quiet_times = column(table, "time"), column(quiet, "time")
    if second_release + quiet_for > quiet_times[-1] * (1 + 1e-9):
        raise BadInput("the run ends before the hit-free window does")
    if not release < charge < times[-1]:
        raise BadInput("the charge must come after the release and inside the run")
    if not separate and not charge < second_release:
        raise BadInput("the charge must come between the two releases")

    # flags
    edges = rising_edges(times, column(table, "hit"), level)
    end = math.inf if separate else second_release
    early = [edge for edge in edges if release <= edge < charge]
    after = [edge for edge in edges if charge <= edge < end]
    quiet_edges = rising_edges(quiet_times, column(quiet, "hit"), level)
    start = 0.0 if separate else second_release
    false_quiet = [edge for edge in quiet_edges if start <= edge < second_release + quiet_for]

    # reset and blanking ends
    first_fall = [edge for edge in falling_edges(times, column(table, "rst"), level) if release <= edge < charge]
    second_fall = [edge for edge in falling_edges(quiet_times, column(quiet, "rst"), level)
                   if second_release <= edge < second_release + quiet_for]
    if not first_fall or not second_fall:
        raise BadInput("rst does not fall after each release")
    if first_fall[0] + blanking >= charge or second_fall[0] + blanking >= second_release + quiet_for:
        raise BadInput("a blanking ends after the charge or the run")
    settled = value_at(times, column(table, "in"), charge - 1e-6)
    error = value_at(times, column(table, "in"), first_fall[0]) - settled
    difference = [plus - minus for plus, minus in zip(column(table, "inp"), column(table, "inn"))]
    quiet_difference = [plus - minus for plus, minus in zip(column(quiet, "inp"), column(quiet, "inn"))]
    blank_errors = [value_at(times, difference, first_fall[0] + blanking) - value_at(times, difference, charge - 0.5e-6),
                    value_at(quiet_times, quiet_difference, second_fall[0] + blanking) - quiet_difference[-1]]

    # A missed hit reads as one second late, far over any limit.
    flag = (after[0] if after else charge + 1.0) - release
    return {"flag_us": flag * 1e6, "false_flags": len(early) + len(after[1:]) + len(false_quiet),
            "missed": int(not after), "rst_fall_us": (first_fall[0] - release) * 1e6, "in_error_mv": abs(error) * 1e3,
            "blank_error_mv": max(abs(value) for value in blank_errors) * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Flags and overdrive from a whole-channel run.")
    parser.add_argument("mode", choices=("train", "wake"))
    parser.add_argument("--file", default="flags.txt")
    parser.add_argument("--quiet-file", help="hit-free run of its own (wake mode)")
    parser.add_argument("--level", type=float, help="logic threshold in volts (default: half of SIGNOFF_VDDD)")
    parser.add_argument("--first", default="40u")
    parser.add_argument("--spacing", default="25.125u")
    parser.add_argument("--count", type=int, default=8)
    parser.add_argument("--release", default="0")
    parser.add_argument("--charge", default="40u")
    parser.add_argument("--second-release", default="0")
    parser.add_argument("--quiet-for", default="100u")
    parser.add_argument("--blanking", default="18u", help="rst fall to the end of blanking")
    parser.add_argument("--clock-start", default="0.5u", help="time of clock edge 0 (train mode)")
    parser.add_argument("--period", default="1u", help="clock period (train mode)")
    for name, way in SEQUENCE:
        parser.add_argument(f"--{name}-edge", type=int, help=f"clock edge on which {name} first {way}s (train mode)")
    options = parser.parse_args(argv)
    try:
        level = options.level
        if level is None:
            if "SIGNOFF_VDDD" not in os.environ:
                raise BadInput("give --level or set SIGNOFF_VDDD")
            level = float(os.environ["SIGNOFF_VDDD"]) / 2
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        table = read_table(folder / options.file)
        if options.mode == "train":
            figures = train(table, seconds(options.first), seconds(options.spacing), options.count, level)
            expected = {name: getattr(options, f"{name}_edge") for name, _ in SEQUENCE}
            if any(edge is not None for edge in expected.values()):
                if None in expected.values():
                    raise BadInput("give the edge of each of " + ", ".join(expected))
                figures |= sequence(table, seconds(options.clock_start), seconds(options.period), expected, level)
        else:
            quiet = read_table(folder / options.quiet_file) if options.quiet_file else None
            figures = wake(table, seconds(options.release), seconds(options.charge), seconds(options.second_release),
                           seconds(options.quiet_for), seconds(options.blanking), level, quiet)
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
