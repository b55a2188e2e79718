#!/usr/bin/env python3
import argparse
import io
import math
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_contributors  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLORS = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SHADES = ("tab:purple", "tab:orange", "tab:brown", "tab:pink", "tab:olive", "tab:cyan")
CHARGES = (1500, 3000, 6000)
COMPARED_CODES = (3, 9, 15)
FIGURES = ("threshold", "scurve", "spacing", "pulses", "noise", "loop", "wake", "supply")
LARGEST_PNG = 150_000
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BadRun(Exception):
    pass


# READERS

def read_figures(path, names):
    """The 'name = number' lines of a bench log, for the names asked."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            word = match.group(2)
            if not re.fullmatch(NUMBER, word):
                raise BadRun(f"{path}: {match.group(1)} is not a number: {word!r}")
            found[match.group(1)] = float(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise BadRun(f"{path}: no {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"no waveform file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BadRun(f"{path} is empty")
    header = lines[0].split()
    if header != list(names):
        raise BadRun(f"{path}: columns {header}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BadRun(f"{path}: line {number} is not {len(names)} numbers: {line.strip()!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise BadRun(f"{path}: fewer than two points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise BadRun(f"{path}: {names[0]} does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_scurve(path):
    """charge_e, trials and detected of an S-curve, charges rising."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"no S-curve file {path}")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != "charge_e,trials,detected":
        raise BadRun(f"{path}: the header is not charge_e,trials,detected")
    charge, trials, detected = [], [], []
    for number, line in enumerate(lines[1:], 2):
        words = [word.strip() for word in line.split(",")]
        if len(words) != 3 or not re.fullmatch(NUMBER, words[0]) or not all(w.isdigit() for w in words[1:]):
            raise BadRun(f"{path}: line {number} is not a charge and two counts: {line!r}")
        count, hits = int(words[1]), int(words[2])
        if count == 0 or hits > count:
            raise BadRun(f"{path}: line {number} has {hits} detected of {count} trials")
        charge.append(float(words[0]))
        trials.append(count)
        detected.append(hits)
    if len(charge) < 3:
        raise BadRun(f"{path}: fewer than three charges")
    if any(later <= earlier for earlier, later in zip(charge, charge[1:])):
        raise BadRun(f"{path}: charge_e does not rise")
    return np.array(charge), np.array(trials), np.array(detected)


def cell_views(path):
    """Each cell of a run's cells.spice, as 'extracted' or 'schematic'."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"no cell netlist {path}")
    views = {}
    lines = path.read_text(errors="replace").splitlines()
    defined = {match.group(1) for match in (re.match(r"\.subckt\s+(\S+)", line, flags=re.I) for line in lines) if match}
    for line, following in zip(lines, lines[1:]):
        match = re.match(r"\*\s+(\w+)(, extracted by \w+)?\s*$", line)
        if match and match.group(1) in defined and re.match(r"\.subckt\s", following, flags=re.I):
            views[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not views:
        raise BadRun(f"{path} names no cell")
    return views


def sequencer_mixed(path):
    """Whether a flattened whole-channel deck ends with sequencer_mixed=1."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"no deck {path}")
    values = re.findall(r"^\.param\s+sequencer_mixed\s*=\s*(\S+)", path.read_text(errors="replace"),
                        flags=re.M | re.I)
    if not values:
        raise BadRun(f"{path} sets no sequencer_mixed")
    return values[-1] == "1"


def read_stamp(path):
    """The commit that a run was made on, as git describe gave it."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"no commit stamp {path}")
    text = path.read_text().strip()
    if not re.fullmatch(r"[\w.+-]+", text):
        raise BadRun(f"{path}: not a git describe: {text!r}")
    return text


# CAPTIONS

def view_text(views, omit=()):
    cells = {cell: view for cell, view in views.items() if not cell.startswith("sg13g2_") and cell not in omit}
    extracted = [cell for cell, view in cells.items() if view == "extracted"]
    schematic = [cell for cell, view in cells.items() if view == "schematic"]
    parts = []
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    if extracted:
        parts.append("extracted " + ", ".join(extracted) + " (C only)")
    return "; ".join(parts)


def finish(figure, path, caption):
    figure.text(0.01, 0.005, caption, fontsize=6.5, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100)
    plt.close(figure)
    # A palette of 128 colours keeps the antialiased lines and cuts the file to about a third.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        path.unlink()
        raise BadRun(f"{path} came to {size} bytes, over {LARGEST_PNG}")
    return path


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise BadRun(f"no run folder {folder}")
    return folder


# THRESHOLD AGAINST CODE

def plot_threshold(model_run, output, stamp):
    figure, axis = plt.subplots(figsize=(7.5, 4.6))
    codes = np.arange(16)
    for corner in CORNERS:
        log = bench_folder(model_run, "model", corner) / "command.log"
        names = [f"model_threshold_code{code}_e" for code in codes] + ["transistor_threshold_e"]
        model = read_figures(log, names)
        compare_log = bench_folder(model_run, "model_compare", corner) / "command.log"
        compared = read_figures(compare_log, [f"transistor_code{code}_e" for code in COMPARED_CODES])
        axis.plot(codes, [model[f"model_threshold_code{code}_e"] for code in codes], "-", marker=".",
                  color=COLORS[corner], label=f"{corner}, model")
        axis.plot(COMPARED_CODES, [compared[f"transistor_code{code}_e"] for code in COMPARED_CODES], "o",
                  mfc="none", ms=8, color=COLORS[corner], label=f"{corner}, transistors")
        axis.plot([9], [model["transistor_threshold_e"]], "x", ms=8, color=COLORS[corner])
    views = cell_views(bench_folder(model_run, "model", "typ") / "cells.spice")
    axis.set_xlabel("threshold code")
    axis.set_ylabel("threshold (e)")
    axis.set_xticks(codes)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    axis.set_title("Threshold against code, Verilog-A model and transistors")
    caption = (f"make datasheet-plots at {stamp}, benches model and model_compare. Circles: transistors at codes "
               f"3, 9 and 15 (model_compare), crosses: code 9 of the model bench. "
               f"View: model fitted at each corner, transistors with {view_text(views)}.")
    return finish(figure, output, caption)


# S-CURVE

def erf_curve(charge, threshold, sigma):
    return np.array([0.5 * (1 + math.erf((q - threshold) / (math.sqrt(2) * sigma))) for q in charge])


def plot_scurve(csv_path, figures, output, caption):
    charge, trials, detected = read_scurve(csv_path)
    threshold, sigma = figures["threshold_e"], figures["sigma_e"]
    if not sigma > 0:
        raise BadRun(f"sigma_e {sigma} is not positive")
    fraction = detected / trials
    error = np.sqrt(np.maximum(fraction * (1 - fraction), 0.25 / trials) / trials)
    fine = np.linspace(charge[0], charge[-1], 400)
    figure, axis = plt.subplots(figsize=(7, 4.2))
    axis.errorbar(charge, fraction, yerr=error, fmt="o", ms=4, color="tab:blue", label="detected / trials")
    label = f"error function, {threshold:.0f} e, sigma {sigma:.0f} e"
    if "threshold_error_e" in figures and "sigma_error_e" in figures:
        label = (f"error function, {threshold:.0f} +/- {figures['threshold_error_e']:.0f} e, "
                 f"sigma {sigma:.0f} +/- {figures['sigma_error_e']:.0f} e")
    axis.plot(fine, erf_curve(fine, threshold, sigma), "-", color="tab:red", label=label)
    axis.axvline(threshold, color="tab:red", lw=0.6, ls=":")
    axis.set_xlabel("charge (e)")
    axis.set_ylabel("detection probability")
    axis.set_ylim(-0.05, 1.05)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("S-curve at code 9")
    return finish(figure, output, caption)


def plot_scurve_run(ci_run, output, stamp):
    folder = bench_folder(ci_run, "scurve", "typ")
    figures = read_figures(folder / "command.log", ["threshold_e", "sigma_e", "threshold_error_e", "sigma_error_e"])
    views = cell_views(folder / "cells.spice")
    caption = (f"CI run (.ci/run) at {stamp}, bench scurve at typ. View: model threshold and the noise "
               f"estimate from .noise, with transistors of {view_text(views)}.")
    return plot_scurve(folder / "scurve.csv", figures, output, caption)


# THRESHOLD AGAINST HIT SPACING

def read_spacing(path):
    """spacing.csv of the hit_spacing bench: spacing, model threshold and the
    transistor threshold where there is one."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"no spacing table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "spacing_us,model_e,transistor_e":
        raise BadRun(f"{path}: header is not spacing_us,model_e,transistor_e")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 3:
            raise BadRun(f"{path}: bad line {line!r}")
        try:
            rows.append((float(fields[0]), float(fields[1]), float(fields[2]) if fields[2] else None))
        except ValueError:
            raise BadRun(f"{path}: not a number in {line!r}") from None
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise BadRun(f"{path}: needs two or more rising spacings")
    if not any(row[2] is not None for row in rows):
        raise BadRun(f"{path}: no transistor point")
    return rows


def plot_spacing(ci_run, output, stamp):
    figure, axis = plt.subplots(figsize=(7.5, 4.6))
    for corner in CORNERS:
        folder = bench_folder(ci_run, "hit_spacing", corner)
        rows = read_spacing(folder / "spacing.csv")
        single = read_figures(folder / "command.log", ["threshold_single_e"])["threshold_single_e"]
        axis.plot([row[0] for row in rows], [row[1] for row in rows], "-", marker=".", color=COLORS[corner],
                  label=f"{corner}, model")
        points = [row for row in rows if row[2] is not None]
        axis.plot([row[0] for row in points], [row[2] for row in points], "o", mfc="none", ms=8,
                  color=COLORS[corner], label=f"{corner}, transistors")
        axis.axhline(single, color=COLORS[corner], lw=0.8, ls=":")
    views = cell_views(bench_folder(ci_run, "hit_spacing", "typ") / "cells.spice")
    axis.set_xscale("log")
    axis.set_xlabel("spacing after a 6000 e hit (us)")
    axis.set_ylabel("threshold at code 9 (e)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper right")
    axis.set_title("Threshold of a hit that follows a 6000 e hit")
    caption = (f"CI run (.ci/run) at {stamp}, bench hit_spacing. Dotted: single-hit threshold of the transistors. "
               f"View: model fitted at each corner, transistors with {view_text(views)}.")
    return finish(figure, output, caption)


# PULSES

def plot_pulses(wave_run, output, stamp):
    figure, axes = plt.subplots(2, 3, figsize=(10, 5.6), sharex=True)
    shades = {1500: 0.45, 3000: 0.7, 6000: 1.0}
    for column, corner in enumerate(CORNERS):
        folder = bench_folder(wave_run, "pulses", corner)
        names = [f"input_{charge}_mv" for charge in CHARGES]
        peaks = read_figures(folder / "run.log", names)
        for charge in CHARGES:
            wave = read_columns(folder / f"pulses_{charge}.txt", ("time", "out", "input", "comp"))
            time = 1e6 * wave["time"] - 5
            color = matplotlib.colors.to_rgba(COLORS[corner], shades[charge])
            axes[0, column].plot(time, wave["out"], color=color, label=f"{charge} e")
            axes[1, column].plot(time, 1e3 * wave["input"], color=color,
                                 label=f"{charge} e, {peaks[f'input_{charge}_mv']:.1f} mV")
        axes[0, column].set_title(corner)
        axes[1, column].axhline(0, color="0.3", lw=0.6, ls=":")
        axes[1, column].set_xlabel("time from the hit (us)")
        axes[0, column].legend(fontsize=7, loc="upper right")
        axes[1, column].legend(fontsize=7, loc="upper right")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("out (V)")
    axes[1, 0].set_ylabel("inp - inn (mV)")
    figure.suptitle("Preamplifier output and comparator input for single hits, code 9", fontsize=11)
    views = cell_views(bench_folder(wave_run, "pulses", "typ") / "cells.spice")
    caption = (f"make datasheet-plots at {stamp}, bench pulses, one hit a run. The dotted line is inp = inn, "
               f"the trip point before the comparator's offset. View: {view_text(views)}.")
    return finish(figure, output, caption)


# NOISE

def plot_noise(wave_run, output, stamp, top=5):
    figure, axis = plt.subplots(figsize=(7.5, 4.6))
    summary = []
    for corner in CORNERS:
        folder = bench_folder(wave_run, "noise_spectrum", corner)
        try:
            vectors = noise_contributors.read_raw(folder / "noise1.raw")
            result = noise_contributors.contributors(vectors, 100, 100e6)
        except noise_contributors.BadInput as error:
            raise BadRun(f"{folder}: {error}") from None
        figures = read_figures(folder / "run.log", ["enc_e", "uv_per_e"])
        summary.append(f"{corner} {figures['enc_e']:.0f} e")
        frequency = np.array(vectors["frequency"])
        total = 1e9 * np.array(vectors["onoise_spectrum"])
        if corner == "typ":
            axis.loglog(frequency, total, color="k", lw=1.8, label="typ, total at inp - inn")
            floor = total.min() / 30
            for row, shade in zip(result["rows"][:top], SHADES):
                axis.loglog(frequency, 1e9 * np.array(vectors[row["vector"]]), lw=1, color=shade,
                            label=f"typ, {row['device']} ({100 * row['share']:.1f} %)")
        else:
            axis.loglog(frequency, total, color=COLORS[corner], lw=1.2, ls="--", label=f"{corner}, total")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.set_ylim(bottom=floor)
    axis.grid(True, which="both", alpha=0.25)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Noise at the comparator input, an estimate from .noise")
    views = cell_views(bench_folder(wave_run, "noise_spectrum", "typ") / "cells.spice")
    caption = (f"make datasheet-plots at {stamp}, bench noise_spectrum (the noise bench) at code 9. ngspice has no periodic noise analysis, "
               f"so the clocked channel's noise is an estimate from .noise. Shares are of the power from 100 Hz to "
               f"100 MHz. Noise charge {', '.join(summary)}. View: {view_text(views)}.")
    return finish(figure, output, caption)


# LOOP GAIN

def plot_loop(wave_run, output, stamp):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7.5, 5.6), sharex=True)
    for bench, style, state in (("loop_bode", "-", "rst low"), ("loop_reset_bode", "--", "rst high")):
        for corner in CORNERS:
            folder = bench_folder(wave_run, bench, corner)
            margin = read_figures(folder / "run.log", ["pm_deg"])["pm_deg"]
            wave = read_columns(folder / "loop.txt", ("frequency", "gain", "phase"))
            if np.any(wave["gain"] <= 0):
                raise BadRun(f"{folder / 'loop.txt'}: gain is not positive")
            label = f"{corner}, {state}, margin {margin:.1f} deg"
            gain_axis.semilogx(wave["frequency"], 20 * np.log10(wave["gain"]), style, color=COLORS[corner],
                               label=label)
            phase_axis.semilogx(wave["frequency"], wave["phase"], style, color=COLORS[corner])
    gain_axis.axhline(0, color="0.3", lw=0.6)
    phase_axis.axhline(-180, color="0.3", lw=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.25)
    gain_axis.legend(fontsize=7, ncol=2, loc="lower left")
    gain_axis.set_title("Preamplifier loop gain with the detector and follower load")
    views = cell_views(bench_folder(wave_run, "loop_bode", "typ") / "cells.spice")
    caption = (f"make datasheet-plots at {stamp}, benches loop_bode and loop_reset_bode (the loop of "
               f"benches/loop.inc, broken at the input gate by Tian's probe). View: {view_text(views)}.")
    return finish(figure, output, caption)


# WAKE-UP

def plot_wake(wave_run, output, stamp):
    folder = bench_folder(wave_run, "wake_sequence", "typ")
    if not sequencer_mixed(folder / "run.sp"):
        raise BadRun(f"{folder / 'run.sp'}: the sequencer is not mixed")
    names = ("time", "pd", "rst", "pre", "armed", "comp", "hit", "input")
    wave = read_columns(folder / "wake.txt", names)
    flags = []
    for corner in CORNERS:
        figures = read_figures(bench_folder(wave_run, "wake_sequence", corner) / "run.log", ["flag_us"])
        flags.append(f"{corner} {figures['flag_us']:.2f} us")
    edges = read_figures(folder / "run.log", ["rst_us", "pre_us", "armed_us", "flag_us"])
    time = 1e6 * wave["time"] - 0.48
    figure, (logic_axis, input_axis) = plt.subplots(2, 1, figsize=(8, 5.6), sharex=True,
                                                    gridspec_kw={"height_ratios": [2.2, 1]})
    signals = ("pd", "rst", "pre", "armed", "comp", "hit")
    for row, name in enumerate(signals):
        offset = 1.6 * (len(signals) - 1 - row)
        logic_axis.plot(time, wave[name] + offset, color="k", lw=1)
    logic_axis.set_yticks([1.6 * (len(signals) - 1 - row) + 0.6 for row in range(len(signals))])
    logic_axis.set_yticklabels(signals)
    for name, moment in (("rst", edges["rst_us"]), ("pre", edges["pre_us"]), ("armed", edges["armed_us"]),
                         ("hit", edges["flag_us"])):
        logic_axis.axvline(moment, color="tab:blue", lw=0.6, ls=":")
        logic_axis.text(moment, 1.6 * len(signals) - 0.3, f"{moment:.1f}", fontsize=7, ha="center",
                        color="tab:blue")
    logic_axis.axvline(40, color="tab:red", lw=0.8, ls="--")
    logic_axis.text(40, -0.9, "6000 e hit", fontsize=7, ha="right", color="tab:red")
    input_axis.plot(time, 1e3 * wave["input"], color="tab:blue")
    input_axis.axhline(0, color="0.3", lw=0.6, ls=":")
    input_axis.set_ylabel("inp - inn (mV)")
    input_axis.set_xlabel("time from the release of pd (us)")
    for axis in (logic_axis, input_axis):
        axis.grid(True, axis="x", alpha=0.3)
    logic_axis.set_title("Wake-up from power-down to the flag of one hit, typ")
    views = cell_views(folder / "cells.spice")
    caption = (f"make datasheet-plots at {stamp}, bench wake_sequence, code 9, 1 MHz clock. Flag after the release: "
               f"{', '.join(flags)}. View: whole channel, {view_text(views, omit=('wake_seq',))}, sequencer mixed (kit cells on rst, "
               f"pre and pd, the rest event-driven in Icarus).")
    return finish(figure, output, caption)


# SUPPLY STEP

def plot_supply(wave_run, output, stamp):
    figure, (supply_axis, input_axis) = plt.subplots(2, 1, figsize=(7.5, 5.2), sharex=True,
                                                     gridspec_kw={"height_ratios": [1, 2.2]})
    levels = []
    for corner in CORNERS:
        folder = bench_folder(wave_run, "supply_wave", corner)
        peak = read_figures(folder / "run.log", ["peak_mv"])["peak_mv"]
        wave = read_columns(folder / "supply.txt", ("time", "vdda", "gated", "input", "comp"))
        time = 1e6 * wave["time"]
        levels.append(f"{corner} {wave['vdda'][0]:.2f} V")
        supply_axis.plot(time, 1e3 * (wave["vdda"] - wave["vdda"][0]), color=COLORS[corner])
        input_axis.plot(time, 1e3 * wave["input"], color=COLORS[corner],
                        label=f"{corner}, moves {peak:.1f} mV, comp up to {1e3 * wave['comp'].max():.2g} mV")
    input_axis.axhline(0, color="0.3", lw=0.6, ls=":")
    supply_axis.set_ylabel("vdda step (mV)")
    supply_axis.text(0.02, 0.8, "from " + ", ".join(levels), transform=supply_axis.transAxes, fontsize=7)
    input_axis.set_ylabel("inp - inn (mV)")
    input_axis.set_xlabel("time (us)")
    for axis in (supply_axis, input_axis):
        axis.grid(True, alpha=0.3)
    input_axis.legend(fontsize=7, loc="center right")
    supply_axis.set_title("10 mV step of vdda with a 1 us edge, code 7")
    views = cell_views(bench_folder(wave_run, "supply_wave", "typ") / "cells.spice")
    caption = (f"make datasheet-plots at {stamp}, bench supply_wave (the circuit of supply_step, step up only). "
               f"The dotted line is inp = inn. View: {view_text(views)}.")
    return finish(figure, output, caption)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's curves from signoff sim runs of datasheet/dipper_wake.toml.")
    parser.add_argument("--waves", default="build/datasheet/waves", help="run folder of the waveform benches")
    parser.add_argument("--model", default="build/datasheet/model",
                        help="run folder of model and model_compare")
    parser.add_argument("--stamp", default="build/datasheet/commit.txt", help="file with the runs' git describe")
    parser.add_argument("--ci", default="build/signoff/dipper_wake", help="run folder of a whole signoff run")
    parser.add_argument("--ci-stamp", default="build/datasheet/ci_commit.txt",
                        help="file with the git describe of that run's tree")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--figures", default=",".join(FIGURES),
                        help=f"comma list of {', '.join(FIGURES)}")
    options = parser.parse_args(argv)

    names = [name for name in options.figures.split(",") if name]
    unknown = [name for name in names if name not in FIGURES]
    if unknown or not names:
        parser.error(f"unknown figures {unknown}; choose from {', '.join(FIGURES)}")
    makers = {
        "threshold": lambda path, stamp: plot_threshold(options.model, path, stamp),
        "scurve": lambda path, stamp: plot_scurve_run(options.ci, path, read_stamp(options.ci_stamp)),
        "spacing": lambda path, stamp: plot_spacing(options.ci, path, read_stamp(options.ci_stamp)),
        "pulses": lambda path, stamp: plot_pulses(options.waves, path, stamp),
        "noise": lambda path, stamp: plot_noise(options.waves, path, stamp),
        "loop": lambda path, stamp: plot_loop(options.waves, path, stamp),
        "wake": lambda path, stamp: plot_wake(options.waves, path, stamp),
        "supply": lambda path, stamp: plot_supply(options.waves, path, stamp),
    }
    failed = 0
    try:
        stamp = read_stamp(options.stamp)
    except BadRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in names:
        path = Path(options.out) / f"{name}.png"
        try:
            made = makers[name](path, stamp)
            print(f"{made}: {made.stat().st_size} bytes")
        except BadRun as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
