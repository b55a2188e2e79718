#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VIEWS = {"schematic", "extracted", "configured"}


class BadInput(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BadInput(f"{path}: {error}") from None


def read_config(path, root):
    """Corners, rows, benches and drawn cells of a configuration and its includes, in order."""
    merged = {"corners": [], "rows": [], "benches": {}, "drawn": set()}
    seen = set()

    def visit(file):
        file = Path(file)
        if file in seen:
            raise BadInput(f"{file} is included twice")
        seen.add(file)
        data = read_toml(file)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(root / include)
        merged["corners"] += [corner["name"] for corner in data.get("corner", [])]
        merged["rows"] += [dict(row, source=str(file.relative_to(root))) for row in data.get("spec", [])]
        for bench in data.get("bench", []):
            merged["benches"][bench["name"]] = bench
        merged["drawn"] |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}

    visit(Path(path))
    if not merged["corners"]:
        raise BadInput(f"{path} and its includes name no corner")
    if not merged["rows"]:
        raise BadInput(f"{path} and its includes hold no [[spec]] row")
    for row in merged["rows"]:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise BadInput(f"{row.get('source')}: a row lacks its name, figure or limit: {row}")
    return merged


def deck_cells(deck, root, seen=None):
    """Cells that a deck reaches through its .include lines (spice/NAME.sp)."""
    deck = Path(deck)
    if not deck.is_file():
        raise BadInput(f"no deck {deck}")
    seen = set() if seen is None else seen
    cells = set()
    for line in deck.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, flags=re.I)
        if not match:
            continue
        target = (deck.parent / match.group(1)).resolve()
        if target.parent == (root / "spice").resolve() and target.suffix == ".sp":
            cells.add(target.stem)
        elif target.suffix == ".inc" and target not in seen:
            seen.add(target)
            cells |= deck_cells(target, root, seen)
    return cells


def bench_view(bench, netlist, config, root):
    """The view of a row's figure: model, schematic, or schematic with the core extracted."""
    if netlist not in VIEWS:
        raise BadInput(f"unknown netlist {netlist!r} in values.csv")
    if netlist == "configured":
        return "no netlist"
    if "deck" in bench:
        cells = deck_cells(root / bench["deck"], root)
    else:
        cells = set(bench.get("cell", []))
    drawn = sorted(cells & config["drawn"])
    view = "schematic" if netlist == "schematic" else "extracted"
    if netlist == "schematic" and drawn:
        view = "schematic, core extracted"
    if "command" in bench and "model/" in bench["command"]:
        view = f"model and transistors ({view})"
    return view


# SIGNOFF FIGURES

def read_values(path, corners):
    """values.csv: each row's value at each corner."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no values file {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise BadInput(f"{path}: header {header}, expected row,where,value,unit,netlist")
        values = {}
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise BadInput(f"{path}: line {number} has {len(fields)} fields")
            name, where, text, unit, netlist = fields
            corner, _, statistic = (part.strip() for part in where.partition(","))
            if corner not in corners:
                raise BadInput(f"{path}: line {number} is at {where!r}, not a corner of the configuration")
            try:
                value = float(text)
            except ValueError:
                raise BadInput(f"{path}: line {number} value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise BadInput(f"{path}: line {number} value {text!r} is not finite")
            entry = values.setdefault(name, {"unit": unit, "netlist": netlist, "statistic": statistic,
                                             "corners": {}})
            if corner in entry["corners"]:
                raise BadInput(f"{path}: {name} at {corner} twice")
            if (entry["unit"], entry["netlist"], entry["statistic"]) != (unit, netlist, statistic):
                raise BadInput(f"{path}: {name} changes unit, netlist or statistic at line {number}")
            entry["corners"][corner] = value
    if not values:
        raise BadInput(f"{path} holds no value")
    return values


def read_report(path):
    """Status of every row: from the spec check's items, and stretch rows from its notes."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no report {path}")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = spec["items"]
        notes = spec["notes"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BadInput(f"{path}: not a signoff report ({error})") from None
    states = {}
    for item in items:
        try:
            name, status = item["name"], item["status"]
        except (KeyError, TypeError):
            raise BadInput(f"{path}: a spec item without name or status: {item}") from None
        if status == "pass":
            states[name] = "met"
        elif "pending" in item:
            states[name] = "open, pending"
        else:
            states[name] = "missed"
    for note in notes:
        match = re.match(r"stretch row (\w+), (met|missed)\b", str(note))
        if match:
            states[match.group(1)] = f"stretch, {match.group(2)}"
    return verdict, states


# TABLE

def number(value):
    if value == round(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"{number(row['min'])} min")
    if "max" in row:
        parts.append(f"{number(row['max'])} max")
    return ", ".join(parts)


def table_rows(config, values, states, root):
    rows = []
    for row in config["rows"]:
        name = row["name"]
        bench_name = row["figure"].split(".")[0]
        corners = row.get("corners", config["corners"])
        state = states.get(name)
        if state is None:
            raise BadInput(f"the report has no status for {name}")
        entry = values.get(name)
        if entry is None:
            if state != "open, pending":
                raise BadInput(f"values.csv has no value for {name}, which the report gives as {state}")
            rows.append([name, row["figure"], limit_text(row), "not measured", "not measured", "not measured",
                         row.get("unit", ""), "not run", state])
            continue
        found = entry["corners"]
        extra = sorted(set(found) - set(corners))
        if extra:
            raise BadInput(f"values.csv gives {name} at {', '.join(extra)}, outside its corners")
        missing = sorted(set(corners) - set(found))
        if missing:
            raise BadInput(f"values.csv has no value for {name} at {', '.join(missing)}")
        bench = config["benches"].get(bench_name)
        if bench is None:
            raise BadInput(f"no [[bench]] {bench_name} for {name}")
        typical = number(found["typ"]) if "typ" in found else "not run"
        figure = f"{row['figure']}, {entry['statistic']}" if entry["statistic"] else row["figure"]
        rows.append([name, figure, limit_text(row), number(min(found.values())), typical,
                     number(max(found.values())), entry["unit"], bench_view(bench, entry["netlist"], config, root),
                     state])
    extra = sorted(set(values) - {row["name"] for row in config["rows"]})
    if extra:
        raise BadInput(f"values.csv has rows that the configuration lacks: {', '.join(extra)}")
    return rows


def markdown(rows, sources, verdict):
    lines = [f"Generated by scripts/datasheet_table.py from {sources} (signoff verdict {verdict}). "
             "Do not edit by hand.", "",
             "| row | figure | limit | min | typ | max | unit | view | state |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    lines += ["", "min and max are taken over the corners that each row runs at. \"schematic, core extracted\" "
              "means the core (coupling, dac, comparator and the wiring between them) from its extraction, "
              "capacitance only, with the preamplifier and bias as schematic."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Markdown table of a signoff run's rows for the datasheet.")
    parser.add_argument("--run", default="build/signoff/dipper_wake", help="signoff's output folder")
    parser.add_argument("--config", default="signoff/dipper_wake.toml")
    parser.add_argument("--root", default=str(ROOT), help="the project's root, for includes and decks")
    options = parser.parse_args(argv)
    root = Path(options.root).resolve()
    run = Path(options.run)
    try:
        config = read_config(root / options.config, root)
        values = read_values(run / "spec" / "values.csv", config["corners"])
        verdict, states = read_report(run / "report.json")
        rows = table_rows(config, values, states, root)
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sources = f"{run / 'spec' / 'values.csv'}, {run / 'report.json'} and {options.config}"
    sys.stdout.write(markdown(rows, sources, verdict))
    return 0


if __name__ == "__main__":
    sys.exit(main())
