import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import log_ndtr, ndtr

import bench
from fitting import ELECTRON, FitError

CODE = 9
SPAN = 3.0                     # charges reach this many noise sigmas either side
CHARGES = 13
TRIALS = 200                   # per charge
SEED = 20261223                # numpy draw, mixed with SIGNOFF_SEED
EDGE, STEP = 10e-9, 20e-9      # as in the bisection
HEADER = "charge_e,trials,detected"


# CURVE

def check_curve(charges, trials, detected):
    try:
        charges = np.asarray(charges, dtype=float)
        trials = np.asarray(trials, dtype=float)
        detected = np.asarray(detected, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"S-curve: not a number ({error})") from error
    if charges.ndim != 1 or trials.shape != charges.shape or detected.shape != charges.shape:
        raise FitError("S-curve: charges, trials and detected differ in length")
    if len(charges) < 3:
        raise FitError(f"S-curve: {len(charges)} charges, at least 3 needed")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(trials)) and np.all(np.isfinite(detected))):
        raise FitError("S-curve: value not finite")
    if np.any(np.diff(charges) <= 0):
        raise FitError("S-curve: charges not rising")
    if np.any(trials != np.round(trials)) or np.any(detected != np.round(detected)):
        raise FitError("S-curve: trials and detected must be whole counts")
    if np.any(trials < 1):
        raise FitError("S-curve: a charge has no trials")
    if np.any(detected < 0) or np.any(detected > trials):
        raise FitError("S-curve: detected count outside 0 to trials")
    if np.all(detected == 0) or np.all(detected == trials):
        raise FitError("S-curve: flat, every charge detected " + ("never" if np.all(detected == 0) else "always"))
    between = np.count_nonzero((detected > 0) & (detected < trials))
    if between < 2:
        raise FitError(f"S-curve: {between} charge(s) between none and all detected, at least 2 needed")
    return charges, trials.astype(int), detected.astype(int)


def erf_curve(charge, threshold, sigma):
    return ndtr((np.asarray(charge, float) - threshold) / sigma)


def fit_scurve(charges, trials, detected):
    """Maximum-likelihood error function on binomial counts. The errors come
    from the inverse of the expected Fisher information at the fit."""
    charges, trials, detected = check_curve(charges, trials, detected)
    missed = trials - detected

    # Fit in a scaled charge with slope s = 1 / sigma free in sign, so that a
    # falling curve shows as s < 0 instead of a sigma run to its bound.
    centre = charges.mean()
    scale = (charges[-1] - charges[0]) / 2
    x = (charges - centre) / scale

    def cost(values):
        middle, slope = values
        z = slope * (x - middle)
        up, down = log_ndtr(z), log_ndtr(-z)
        ratio_up = np.exp(-0.5 * z * z - up) / math.sqrt(2 * math.pi)
        ratio_down = np.exp(-0.5 * z * z - down) / math.sqrt(2 * math.pi)
        weight = detected * ratio_up - missed * ratio_down
        value = -np.sum(detected * up + missed * down)
        gradient = -np.array([np.sum(weight * -slope), np.sum(weight * (x - middle))])
        return value, gradient

    fraction = detected / trials
    start = [float(x[np.argmin(np.abs(fraction - 0.5))]), 3.0]
    result = minimize(cost, start, jac=True, method="BFGS", options={"gtol": 1e-9, "maxiter": 500})
    if not np.all(np.isfinite(result.x)) or np.max(np.abs(result.jac)) > 1e-4:
        raise FitError(f"S-curve fit did not converge ({result.message})")
    middle, slope = result.x
    if slope <= 0:
        raise FitError("S-curve falls with charge")
    threshold = centre + scale * middle
    sigma = scale / slope
    if not charges[0] <= threshold <= charges[-1]:
        raise FitError(f"S-curve 50 % point {threshold:.1f} e outside the charges")

    z = (charges - threshold) / sigma
    p = np.clip(ndtr(z), 1e-300, 1 - 1e-16)
    density = np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)
    weight = trials * density ** 2 / (p * (1 - p)) / sigma ** 2
    information = np.array([[np.sum(weight), np.sum(weight * z)],
                            [np.sum(weight * z), np.sum(weight * z * z)]])
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError as error:
        raise FitError("S-curve fit: singular information matrix") from error
    errors = np.sqrt(np.diag(covariance))
    if not np.all(np.isfinite(errors)) or np.any(errors <= 0):
        raise FitError("S-curve fit: errors not finite")
    return {"threshold": float(threshold), "threshold_error": float(errors[0]),
            "sigma": float(sigma), "sigma_error": float(errors[1])}


def write_curve(path, charges, trials, detected):
    charges, trials, detected = (np.asarray(values) for values in (charges, trials, detected))
    lines = [HEADER] + [f"{charge:.1f},{count},{caught}"
                        for charge, count, caught in zip(charges, trials, detected)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curve(path):
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from error
    if not rows or ",".join(word.strip() for word in rows[0]) != HEADER:
        raise FitError(f"{path}: header is not {HEADER}")
    charges, trials, detected = [], [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise FitError(f"{path}:{number}: {len(row)} columns, expected 3")
        try:
            charges.append(float(row[0]))
            trials.append(int(row[1]))
            detected.append(int(row[2]))
        except ValueError as error:
            raise FitError(f"{path}:{number}: garbled ({error})") from error
    return check_curve(charges, trials, detected)


# NGSPICE

def trial_control(source, electrons, hit, stop, half):
    """ngspice control lines that run one hit of each listed charge, each
    transient from its own operating point."""
    volts = ELECTRON / 1e-14
    values = " ".join(f"{value:.1f}" for value in electrons)
    return f"""compose planned values {values}
let trial = 0
let count = length(planned)
while trial lt count
  let electrons = planned[trial]
  let volts = -electrons * {volts}
  alter @{source}[pwl] = [ 0 0 {hit} 0 {hit + EDGE} $&volts ]
  tran {STEP} {stop}
  let before = v(comp)[0]
  let caught = vecmax(v(comp)) gt {half}
  echo "trial $&trial $&electrons $&caught $&before"
  destroy all
  let trial = trial + 1
end
echo "trials $&count"
"""


def trials_from_log(text, electrons, half):
    """Caught flags of the trials in an ngspice log, in the order planned."""
    electrons = np.round(np.asarray(electrons, float), 1)
    lines = re.findall(r"^trial (\S+) (\S+) (\S+) (\S+)\s*$", text, flags=re.M)
    totals = re.findall(r"^trials (\S+)\s*$", text, flags=re.M)
    if len(totals) != 1 or len(lines) != len(electrons):
        raise FitError(f"trial log holds {len(lines)} of {len(electrons)} trials")
    try:
        rows = np.array([[float(word) for word in line] for line in lines])
        total = float(totals[0])
    except ValueError as error:
        raise FitError(f"trial log: garbled line ({error})") from error
    if total != len(electrons) or not np.all(np.isfinite(rows)):
        raise FitError("trial log: garbled trial count or value")
    index, charge, caught, before = rows.T
    if not np.array_equal(index, np.arange(len(electrons))):
        raise FitError("trial log: trials out of order")
    if np.any(np.abs(charge - electrons) > 0.051 + 1e-6 * np.abs(electrons)):
        raise FitError("trial log: a charge differs from the one planned")
    if not np.all((caught == 0) | (caught == 1)):
        raise FitError("trial log: caught flag not 0 or 1")
    if np.any(before > half):
        raise FitError("trial log: comp high before a hit")
    return caught == 1


def noise_from_log(text):
    """noise_uv, uv_per_e and enc_e as printed by benches/noise_body.sp."""
    values = {}
    for name in ("noise_uv", "uv_per_e", "enc_e"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise FitError(f"noise log: {len(found)} lines of {name}, expected 1")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise FitError(f"noise log: {name} is not a number") from error
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise FitError(f"noise log: {name} = {values[name]} not positive")
    if abs(values["noise_uv"] / values["uv_per_e"] / values["enc_e"] - 1) > 1e-3:
        raise FitError("noise log: enc_e is not noise_uv over uv_per_e")
    return values


def noise_deck(folder, kit):
    return "\n".join([
        "dipper-wake scurve: noise at the comparator input over the signal per electron",
        f".include {kit['HEADER']}",
        f".include {kit['NETLIST']}",
        f".include {bench.wiring(folder)}",
        f".include {bench.ROOT / 'benches' / 'noise_body.sp'}",
        ".end",
    ]) + "\n"


def run_decks(folder, decks):
    """Logs of several decks, two ngspice runs at a time."""
    logs = {}
    pending = list(decks)
    running = {}
    try:
        while pending or running:
            while pending and len(running) < 2:
                name = pending.pop(0)
                running[name] = bench.start(folder, name, decks[name])
            name = next(iter(running))
            logs[name] = bench.finish(folder, name, running.pop(name))
    finally:
        for process in running.values():
            process.kill()
            process.wait()
    return logs


# BENCH

def seed():
    """SIGNOFF_SEED, which is empty outside mismatch samples."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 0
    if not re.fullmatch(r"\d+", text):
        raise FitError(f"SIGNOFF_SEED is not a whole number: '{text}'")
    return int(text)


def main():
    env, folder, half, kit = bench.prepare()
    draw = np.random.default_rng([SEED, seed()]).standard_normal((CHARGES, TRIALS))

    # MODEL THRESHOLD AND NOISE
    noise_run = bench.start(folder, "noise", noise_deck(folder, kit))
    try:
        thresholds, parameters, _ = bench.fit_and_compare(folder, env, kit, half, [CODE])
        noise = noise_from_log(bench.finish(folder, "noise", noise_run))
    finally:
        if noise_run.poll() is None:
            noise_run.kill()
            noise_run.wait()
    model_threshold = thresholds[CODE]
    enc = noise["enc_e"]

    # TRIALS
    # The noise is a seeded Gaussian charge of rms enc_e added to each hit,
    # because the .noise figure is referred to the input as a charge.
    charges = np.round(model_threshold + enc * np.linspace(-SPAN, SPAN, CHARGES))
    if charges[0] <= 0:
        raise FitError(f"lowest charge {charges[0]:.0f} e not positive")
    electrons = np.round(charges[:, None] + enc * draw, 1)
    model = bench.model_parameters(parameters, CODE)
    decks = {}
    for index, planned in enumerate(electrons):
        control = trial_control("vinj", planned, bench.HIT, bench.STOP, half)
        decks[f"scurve_{index:02d}"] = bench.fill("model_hit.sp", {
            "OSDI": bench.OSDI, "PARAMETERS": model, "HIT": bench.HIT, "BISECTION": control})
    logs = run_decks(folder, decks)
    detected = np.array([np.count_nonzero(trials_from_log(logs[name], planned, half))
                         for name, planned in zip(decks, electrons)])
    trials = np.full(CHARGES, TRIALS)
    write_curve(folder / "scurve.csv", charges, trials, detected)

    # FIT
    fit = fit_scurve(charges, trials, detected)
    figures = {
        "threshold_e": fit["threshold"],
        "threshold_error_e": fit["threshold_error"],
        "sigma_e": fit["sigma"],
        "sigma_error_e": fit["sigma_error"],
        "model_threshold_e": model_threshold,
        "noise_enc_e": enc,
        "noise_uv": noise["noise_uv"],
        "noise_uv_per_e": noise["uv_per_e"],
        "threshold_pull": (fit["threshold"] - model_threshold) / fit["threshold_error"],
        "sigma_pull": (fit["sigma"] - enc) / fit["sigma_error"],
        "trials": int(trials.sum()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"scurve bench failed: {error}", file=sys.stderr)
        sys.exit(1)
