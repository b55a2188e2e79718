#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flags  # noqa: E402

HITS_DECK = ROOT / "benches" / "core_hits.sp"
QUIET_DECK = ROOT / "benches" / "core_quiet.sp"
WINDOWS = {"first": 40e-6, "spacing": 25.125e-6, "count": 8}
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FAILED_RUN = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class SearchError(Exception):
    pass


# DECK

def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def flatten(path, supplied, seen=()):
    """Lines of a deck file with its includes inlined.

    An include whose subcircuits all come with the signoff netlist is dropped,
    so the extracted cells replace their schematics.
    """
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"no deck file {path}")
    if path in seen:
        raise SearchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        if not target.is_file():
            raise SearchError(f"{path}: no include {target}")
        defined = subcircuits(target.read_text())
        if defined and defined <= supplied:
            continue
        if defined & supplied:
            raise SearchError(f"{target} defines {sorted(defined - supplied)} beside cells of the netlist")
        lines += flatten(target, supplied, seen + (path,))
    return lines


def deck(template, header, netlist, leak):
    """A train deck with the signoff header and netlist, and leak amperes out of in."""
    netlist = Path(netlist)
    if not netlist.is_file() or not Path(header).is_file():
        raise SearchError("the signoff header or netlist is missing")
    supplied = subcircuits(netlist.read_text())
    if not supplied:
        raise SearchError(f"{netlist} defines no subcircuit")
    lines = flatten(template, supplied)
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    # The last definition of a parameter counts, so leak goes after the body.
    return "\n".join([title, f".include {header}", f".include {netlist}", *body,
                      f".param leak={leak:.6e}", ".end", ""])


# RUNS

def run_train(folder, text, level):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    table = folder / "flags.txt"
    table.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or FAILED_RUN.search(log) or not table.is_file():
        raise SearchError(f"the simulation in {folder} failed (see run.log)")
    return flags.train(flags.read_table(table), WINDOWS["first"], WINDOWS["spacing"], WINDOWS["count"], level)


def verdict(hits, quiet):
    """True when every charge of the hit train is flagged and the quiet train gives no pulse."""
    if hits["flagged"] < WINDOWS["count"]:
        return False
    return quiet is not None and quiet["flags"] == 0


# SEARCH

def largest_passing(passes, low, high, resolution):
    """Bisect for the edge between passing low and failing high values.

    Returns the last passing and first failing value, the failing one None
    when high itself passes.
    """
    if not 0 <= low < high or resolution <= 0:
        raise SearchError(f"bad search range {low:g} to {high:g} by {resolution:g}")
    if not passes(low):
        raise SearchError(f"the channel fails already at {low:g}")
    if passes(high):
        return high, None
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest DC current out of in at which the preamplifier "
                                                 "and core still flag every hit and reject every small charge.")
    parser.add_argument("--low", type=float, default=0.0)
    parser.add_argument("--high", type=float, default=2e-9)
    parser.add_argument("--resolution", type=float, default=10e-12)
    options = parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDD"):
            if name not in os.environ:
                raise SearchError(f"{name} is not set; run through signoff sim")
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        level = float(os.environ["SIGNOFF_VDDD"]) / 2
        rows = []

        def passes(leak):
            step = folder / f"step{len(rows):02d}"
            hits = run_train(step / "hits", deck(HITS_DECK, header, netlist, leak), level)
            quiet = None
            if hits["flagged"] >= WINDOWS["count"]:
                quiet = run_train(step / "quiet", deck(QUIET_DECK, header, netlist, leak), level)
            good = verdict(hits, quiet)
            rows.append((leak, hits, quiet, good))
            return good

        last, first_failing = largest_passing(passes, options.low, options.high, options.resolution)
    except (SearchError, flags.BadInput) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(folder / "leakage.csv", "w") as table:
        table.write("leak_pa,flagged,flags,overdrive_mv,quiet_flags,passes\n")
        for leak, hits, quiet, good in rows:
            quiet_flags = "" if quiet is None else quiet["flags"]
            table.write(f"{leak * 1e12:.2f},{hits['flagged']},{hits['flags']},{hits['overdrive_mv']:.3f},"
                        f"{quiet_flags},{int(good)}\n")
    print(f"leakage_pa = {last * 1e12:.6g}")
    if first_failing is None:
        print(f"note: the channel passes at the top of the range, {options.high * 1e12:g} pA")
    else:
        print(f"failing_pa = {first_failing * 1e12:.6g}")
        failing = next(row for row in rows if row[0] == first_failing)
        print(f"failing_flagged = {failing[1]['flagged']}")
        if failing[2] is not None:
            print(f"failing_quiet_flags = {failing[2]['flags']}")
    print(f"simulations = {sum(1 + (row[2] is not None) for row in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
