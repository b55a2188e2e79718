#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from flags import BadInput, column, read_table, rising_edges, seconds, value_at  # noqa: E402


def cycles(times, values, level, clock_start, period):
    """Clock cycle of each rising edge, counted from the edge at clock_start."""
    return [math.floor((edge - clock_start) / period) for edge in rising_edges(times, values, level)]


def compare(first, second, level, clock_start, period, step, start=0.0):
    """Flag cycles of two runs of one train, and the largest gap between their inp - inn from start on."""
    figures = {}
    for name, table in (("first", first), ("second", second)):
        times = column(table, "time")
        figures[f"{name}_cycles"] = cycles(times, column(table, "hit"), level, clock_start, period)

    end = min(column(first, "time")[-1], column(second, "time")[-1])
    if not 0 <= start < end:
        raise BadInput(f"the comparison starts at {start:g} s, outside the runs")
    grid = [start + index * step for index in range(int((end - start) / step) + 1)]
    differences = []
    for table in (first, second):
        times = column(table, "time")
        difference = [plus - minus for plus, minus in zip(column(table, "inp"), column(table, "inn"))]
        differences.append([value_at(times, difference, time) for time in grid])
    gaps = [abs(one - other) for one, other in zip(*differences)]
    worst = max(range(len(gaps)), key=gaps.__getitem__)
    figures["same_cycles"] = int(figures["first_cycles"] == figures["second_cycles"])
    figures["gap_mv"] = gaps[worst] * 1e3
    figures["gap_at_us"] = grid[worst] * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the flags and inp - inn of two runs of one hit train.")
    parser.add_argument("first", help="flags.txt of one run")
    parser.add_argument("second", help="flags.txt of the other run")
    parser.add_argument("--level", type=float, required=True, help="logic threshold in volts")
    parser.add_argument("--clock-start", default="0.5u", help="time of clock edge 0")
    parser.add_argument("--period", default="1u")
    parser.add_argument("--step", default="5n", help="grid on which inp - inn is compared")
    parser.add_argument("--from", dest="start", default="0", help="time from which inp - inn is compared")
    parser.add_argument("--limit-mv", type=float, default=0.1, help="largest gap in inp - inn that agrees")
    options = parser.parse_args(argv)
    try:
        figures = compare(read_table(options.first), read_table(options.second), options.level,
                          seconds(options.clock_start), seconds(options.period), seconds(options.step),
                          seconds(options.start))
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name in ("first_cycles", "second_cycles"):
        print(f"{name} = {' '.join(map(str, figures[name])) or 'none'}")
    for name in ("same_cycles", "gap_mv", "gap_at_us"):
        print(f"{name} = {figures[name]:.6g}")
    agree = figures["same_cycles"] and figures["gap_mv"] <= options.limit_mv
    print("agree" if agree else "differ")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
