#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

SUFFIXES = {"g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0}

# Component names of the PSP and r3_cmc noise sources, folded into kinds
KINDS = (
    ("flicker", "1/f"),
    ("1/f", "1/f"),
    ("igig", "induced gate"),
    ("idid", "thermal"),
    ("thermal", "thermal"),
    ("shot", "shot"),
)


class BadInput(Exception):
    pass


def frequency(text):
    text = text.strip().lower().removesuffix("hz")
    for suffix in ("meg", "g", "k"):
        if text.endswith(suffix):
            number, scale = text[: -len(suffix)], SUFFIXES[suffix]
            break
    else:
        number, scale = text, 1.0
    try:
        return float(number) * scale
    except ValueError:
        raise BadInput(f"not a frequency: {text!r}") from None


def read_raw(path):
    """Vectors of an ngspice ASCII raw file holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no noise file {path}")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BadInput(f"{path} has no variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise BadInput(f"{path} holds a complex plot, not noise densities")

    names = []
    for line in lines[index + 1 : index + 1 + count]:
        fields = line.strip("\t ").split("\t")
        if len(fields) < 2 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise BadInput(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(lines) or lines[values_at].strip() != "Values:":
        raise BadInput(f"{path}: variable list does not match its count of {count}")

    words = " ".join(lines[values_at + 1 :]).split()
    if len(words) != points * (count + 1):
        raise BadInput(f"{path}: {len(words)} values where {points} points of {count} variables need {points * (count + 1)}")
    columns = [[] for _ in names]
    for point in range(points):
        row = words[point * (count + 1) : (point + 1) * (count + 1)]
        if row[0] != str(point):
            raise BadInput(f"{path}: point {point} is numbered {row[0]!r}")
        for column, word in zip(columns, row[1:]):
            try:
                column.append(float(word))
            except ValueError:
                raise BadInput(f"{path}: not a number {word!r} at point {point}") from None
    return dict(zip(names, columns))


def power(frequencies, density, low, high):
    """Integral of density squared from low to high, a power law between points."""
    total = 0.0
    for index in range(1, len(frequencies)):
        f1, f2 = max(frequencies[index - 1], low), min(frequencies[index], high)
        if f2 <= f1:
            continue
        a1, a2 = frequencies[index - 1], frequencies[index]
        p1, p2 = density[index - 1] ** 2, density[index] ** 2
        if p1 <= 0 or p2 <= 0 or a1 <= 0:
            share1, share2 = (f1 - a1) / (a2 - a1), (f2 - a1) / (a2 - a1)
            q1, q2 = p1 + share1 * (p2 - p1), p1 + share2 * (p2 - p1)
            total += (q1 + q2) / 2 * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(a2 / a1)
        start = p1 * (f1 / a1) ** slope
        if abs(slope + 1) < 1e-9:
            total += start * f1 * math.log(f2 / f1)
        else:
            total += start * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def kind(component):
    lowered = component.lower()
    for key, name in KINDS:
        if key in lowered:
            return name
    return "other"


def contributors(vectors, low, high):
    """Share of each device in the output noise power, with its split by kind."""
    frequencies = vectors.get("frequency")
    if frequencies is None:
        raise BadInput("the plot has no frequency vector")
    if "onoise_spectrum" not in vectors:
        raise BadInput("the plot has no onoise_spectrum")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BadInput("frequency does not rise")
    if low >= high or high <= frequencies[0] or low >= frequencies[-1]:
        raise BadInput(f"{low:g} to {high:g} Hz misses the sweep")
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise BadInput("the plot holds no per-device noise; run .noise with a points-per-summary argument")

    devices = {}
    for name in names:
        parent = next((other for other in names if name != other and name.startswith(other + "_")), None)
        if parent is None:
            devices.setdefault(name, {})
        else:
            part = devices.setdefault(parent, {})
            label = kind(name[len(parent) + 1 :])
            part[label] = part.get(label, 0.0) + power(frequencies, vectors[name], low, high)

    total = power(frequencies, vectors["onoise_spectrum"], low, high)
    if total <= 0:
        raise BadInput("the output noise is zero")
    rows = []
    for name, parts in devices.items():
        device_power = power(frequencies, vectors[name], low, high)
        label = name.removeprefix("onoise_").removeprefix("n.")
        if "." in label and label.rsplit(".", 1)[1].startswith(("nsg13", "nr")):
            label = label.rsplit(".", 1)[0]
        parts_sum = sum(parts.values())
        split = {key: value / parts_sum for key, value in parts.items()} if parts_sum > 0 else {}
        rows.append({"device": label, "vector": name, "power": device_power, "share": device_power / total, "split": split})
    rows.sort(key=lambda row: row["power"], reverse=True)
    summed = sum(row["power"] for row in rows)
    return {"total_v2": total, "devices_v2": summed, "rows": rows}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise contributors from an ngspice noise1 plot written as ASCII.")
    parser.add_argument("file")
    parser.add_argument("--low", default="100", help="lowest frequency (default 100)")
    parser.add_argument("--high", default="100meg", help="highest frequency (default 100meg)")
    parser.add_argument("--top", type=int, default=12)
    options = parser.parse_args(argv)
    try:
        result = contributors(read_raw(options.file), frequency(options.low), frequency(options.high))
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"output noise {math.sqrt(result['total_v2']) * 1e6:.1f} uV rms, "
          f"devices add to {result['devices_v2'] / result['total_v2'] * 100:.1f} % of its power")
    print(f"{'device':44s} {'share %':>8s}  split")
    for row in result["rows"][: options.top]:
        split = ", ".join(f"{key} {value * 100:.0f} %" for key, value in
                          sorted(row["split"].items(), key=lambda item: -item[1]) if value >= 0.05)
        print(f"{row['device']:44s} {row['share'] * 100:8.1f}  {split}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
