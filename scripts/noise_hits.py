#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from noise_contributors import BadInput, power, read_raw  # noqa: E402

LOW, HIGH = 100.0, 100e6       # band of the noise row
HOUR = 3600.0


def upcrossing_rate(frequencies, density, low=LOW, high=HIGH):
    """Rice's rate of upcrossings through the mean, sqrt(m2 / m0), for an
    output noise density in V/sqrt(Hz)."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise BadInput("noise spectrum needs two or more points of frequency and density")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BadInput("noise frequencies do not rise")
    moment0 = power(frequencies, density, low, high)
    moment2 = power(frequencies, [f * d for f, d in zip(frequencies, density)], low, high)
    if not moment0 > 0:
        raise BadInput("noise spectrum has no power in the band")
    return math.sqrt(moment2 / moment0)


def noise_hit_rate(threshold, enc, crossings):
    """False hits per second of Gaussian noise of rms `enc` over a threshold,
    both in electrons."""
    if not (threshold > 0 and enc > 0 and crossings > 0):
        raise BadInput("threshold, noise charge and crossing rate must be positive")
    return crossings * math.exp(-0.5 * (threshold / enc) ** 2)


def lowest_code(thresholds, enc, crossings, target):
    """Lowest code whose noise hit rate is at most `target` at every corner.
    thresholds maps corner to a list of 16 thresholds; enc and crossings map
    corner to a number."""
    corners = sorted(thresholds)
    if not corners or set(corners) != set(enc) or set(corners) != set(crossings):
        raise BadInput("each corner needs thresholds, a noise charge and a crossing rate")
    for code in range(16):
        worst = max(noise_hit_rate(thresholds[corner][code], enc[corner], crossings[corner])
                    for corner in corners)
        if worst <= target:
            return code, worst
    raise BadInput(f"no code reaches {target:g} noise hits per second")


# READERS

def read_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no log {path}")
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M)
        if len(found) != 1:
            raise BadInput(f"{path}: {name} found {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BadInput(f"{path}: {name} is not a number ({found[0]!r})") from None
    return values


def read_corner(raw, noise_log, model_log):
    vectors = read_raw(raw)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BadInput(f"{raw}: no frequency or onoise_spectrum vector")
    crossings = upcrossing_rate(vectors["frequency"], vectors["onoise_spectrum"])
    enc = read_figures(noise_log, ["enc_e"])["enc_e"]
    names = [f"model_threshold_code{code}_e" for code in range(16)]
    figures = read_figures(model_log, names)
    return [figures[name] for name in names], enc, crossings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise hit rate against code, from .noise and the model.")
    parser.add_argument("--corner", nargs=4, action="append", required=True,
                        metavar=("NAME", "NOISE1_RAW", "NOISE_LOG", "MODEL_LOG"))
    parser.add_argument("--per-hour", type=float, default=1.0, help="noise hits allowed per hour")
    options = parser.parse_args(argv)
    try:
        thresholds, enc, crossings = {}, {}, {}
        for name, raw, noise_log, model_log in options.corner:
            thresholds[name], enc[name], crossings[name] = read_corner(raw, noise_log, model_log)
        code, worst = lowest_code(thresholds, enc, crossings, options.per_hour / HOUR)
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name in sorted(thresholds):
        print(f"{name}_crossings_khz = {crossings[name] / 1e3:.6g}")
        print(f"{name}_enc_e = {enc[name]:.6g}")
        for index, threshold in enumerate(thresholds[name]):
            rate = noise_hit_rate(threshold, enc[name], crossings[name])
            print(f"{name}_code{index}_per_hour = {rate * HOUR:.6g}")
    print(f"lowest_code = {code}")
    print(f"lowest_code_per_hour = {worst * HOUR:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
