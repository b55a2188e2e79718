import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import scurve  # noqa: E402
from fitting import FitError  # noqa: E402


def synthetic(threshold, sigma, seed, trials=200, charges=None):
    if charges is None:
        charges = threshold + sigma * np.linspace(-3, 3, 13)
    rng = np.random.default_rng([seed, sigma])
    counts = np.full(len(charges), trials)
    return charges, counts, rng.binomial(counts, scurve.erf_curve(charges, threshold, sigma))


# FIT

@pytest.mark.parametrize("sigma", [150, 300])
@pytest.mark.parametrize("seed", range(1, 9))
def test_fit_recovers_threshold_and_sigma(sigma, seed):
    fit = scurve.fit_scurve(*synthetic(3000, sigma, seed))
    assert abs(fit["threshold"] - 3000) < 3 * fit["threshold_error"]
    assert abs(fit["sigma"] - sigma) < 3 * fit["sigma_error"]
    assert fit["sigma_error"] < sigma / 10


def test_fit_tells_a_factor_of_two_in_sigma():
    narrow = scurve.fit_scurve(*synthetic(3000, 150, 1))
    wide = scurve.fit_scurve(*synthetic(3000, 300, 1))
    assert wide["sigma"] / narrow["sigma"] == pytest.approx(2, rel=0.15)


def test_fit_off_centre_both_sides():
    charges = np.linspace(2400, 3600, 13)
    low = scurve.fit_scurve(*synthetic(2800, 200, 3, charges=charges))
    high = scurve.fit_scurve(*synthetic(3200, 200, 3, charges=charges))
    assert abs(low["threshold"] - 2800) < 3 * low["threshold_error"]
    assert abs(high["threshold"] - 3200) < 3 * high["threshold_error"]


def test_fit_errors_match_the_spread_over_seeds():
    pulls = []
    for seed in range(200):
        fit = scurve.fit_scurve(*synthetic(3000, 250, 1000 + seed))
        pulls.append([(fit["threshold"] - 3000) / fit["threshold_error"],
                      (fit["sigma"] - 250) / fit["sigma_error"]])
    pulls = np.array(pulls)
    assert np.all(np.abs(pulls.mean(axis=0)) < 0.25)
    assert np.all((pulls.std(axis=0) > 0.8) & (pulls.std(axis=0) < 1.25))


def test_fit_known_curve_without_noise():
    charges = np.linspace(2000, 4000, 11)
    trials = np.full(11, 100000)
    detected = np.round(trials * scurve.erf_curve(charges, 2950, 280)).astype(int)
    fit = scurve.fit_scurve(charges, trials, detected)
    assert fit["threshold"] == pytest.approx(2950, abs=1)
    assert fit["sigma"] == pytest.approx(280, abs=1)


# BAD CURVES

def test_fit_rejects_one_point_and_flat_curves():
    with pytest.raises(FitError, match="at least 3"):
        scurve.fit_scurve([3000], [100], [50])
    charges = np.linspace(2000, 4000, 9)
    trials = np.full(9, 100)
    with pytest.raises(FitError, match="flat"):
        scurve.fit_scurve(charges, trials, np.zeros(9))
    with pytest.raises(FitError, match="flat"):
        scurve.fit_scurve(charges, trials, trials)


def test_fit_rejects_step_and_falling_curves():
    charges = np.linspace(2000, 4000, 9)
    trials = np.full(9, 100)
    with pytest.raises(FitError, match="between"):
        scurve.fit_scurve(charges, trials, [0, 0, 0, 0, 100, 100, 100, 100, 100])
    with pytest.raises(FitError, match="falls"):
        scurve.fit_scurve(charges, trials, [100, 98, 90, 70, 50, 30, 10, 2, 0])


@pytest.mark.parametrize("charges, trials, detected, match", [
    ([1, 2, 3], [10, 10, 10], [0, 11, 10], "outside"),
    ([1, 2, 3], [10, 10, 10], [0, -1, 10], "outside"),
    ([1, 2, 3], [10, 10], [0, 5, 10], "length"),
    ([1, "x", 3], [10, 10, 10], [0, 5, 10], "not a number"),
    ([1, 2, 3], [10, 10.5, 10], [0, 5, 10], "whole"),
    ([3, 2, 1], [10, 10, 10], [0, 5, 10], "rising"),
    ([1, 2, np.nan], [10, 10, 10], [0, 5, 10], "finite"),
    ([1, 2, 3], [10, 0, 10], [0, 0, 10], "no trials"),
])
def test_fit_rejects_garbled_curves(charges, trials, detected, match):
    with pytest.raises(FitError, match=match):
        scurve.check_curve(charges, trials, detected)


# CSV

def test_curve_file_round_trip(tmp_path):
    charges, trials, detected = synthetic(3000, 250, 5)
    charges = np.round(charges)
    scurve.write_curve(tmp_path / "scurve.csv", charges, trials, detected)
    text = (tmp_path / "scurve.csv").read_text().splitlines()
    assert text[0] == "charge_e,trials,detected"
    assert len(text) == 14
    read = scurve.read_curve(tmp_path / "scurve.csv")
    assert np.array_equal(read[0], charges)
    assert np.array_equal(read[1], trials) and np.array_equal(read[2], detected)


@pytest.mark.parametrize("text, match", [
    ("charge_e,trials\n1,10\n2,10\n3,10\n", "header"),
    ("charge_e,trials,detected\n1,10,0\n2,10\n3,10,10\n", "columns"),
    ("charge_e,trials,detected\n1,10,0\n2,ten,5\n3,10,10\n", "garbled"),
    ("charge_e,trials,detected\n1,10,0\n2x,10,5\n3,10,10\n", "garbled"),
    ("charge_e,trials,detected\n1,10,0\n2,10,12\n3,10,10\n", "outside"),
    ("", "header"),
])
def test_read_curve_rejects_garbled_files(tmp_path, text, match):
    (tmp_path / "scurve.csv").write_text(text)
    with pytest.raises(FitError, match=match):
        scurve.read_curve(tmp_path / "scurve.csv")


def test_read_curve_missing_file(tmp_path):
    with pytest.raises(FitError):
        scurve.read_curve(tmp_path / "none.csv")


# TRIAL LOG

def trial_log(rows, total=None):
    lines = ["Note: something ngspice says"]
    lines += [f"trial {k} {electrons} {caught} {before}" for k, (electrons, caught, before) in enumerate(rows)]
    lines.append(f"trials {len(rows) if total is None else total}")
    return "\n".join(lines) + "\n"


def test_trials_from_log_known():
    log = trial_log([(2900.4, 0, 0), (3100, 1, 0), (3000.1, 1, 1e-9)])
    flags = scurve.trials_from_log(log, [2900.4, 3100.0, 3000.1], 0.6)
    assert flags.tolist() == [False, True, True]


@pytest.mark.parametrize("log, match", [
    (trial_log([(2900, 0, 0)]), "1 of 2"),
    (trial_log([(2900, 0, 0), (3100, 1, 0)], total=3), "count"),
    (trial_log([(2900, 0, 0), (3100, "x", 0)]), "garbled"),
    (trial_log([(2900, 0, 0), (3100, 0.5, 0)]), "0 or 1"),
    (trial_log([(2900, 0, 0), (3100, 1, 0.9)]), "before"),
    (trial_log([(2900, 0, 0), (3150, 1, 0)]), "planned"),
    (trial_log([(2900, 0, 0), (3100, 1, 0)]).replace("trial 1 ", "trial 5 "), "order"),
    (trial_log([(2900, 0, 0), (3100, 1, 0)]).replace("trials 2\n", ""), "trials"),
])
def test_trials_from_log_rejects_garbled_logs(log, match):
    with pytest.raises(FitError, match=match):
        scurve.trials_from_log(log, [2900, 3100], 0.6)


def test_trial_control_runs_in_ngspice(tmp_path):
    # A missing ngspice must fail here, never skip
    assert shutil.which("ngspice"), "ngspice is not installed"
    # comp rises when the step passes 30 mV, which is 1873 e at 1.602e-5 V per electron
    planned = [1000, 3000, 1500.5, 2500, 1800]
    deck = "\n".join([
        "trial control on a step comparator",
        "vinj inj_src 0 pwl(0 0 1u 0)",
        "rload inj_src 0 1k",
        "bcomp comp 0 v=1.2*(v(inj_src) < -0.03)",
        ".control",
        scurve.trial_control("vinj", planned, 1e-6, 3e-6, 0.6),
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    flags = scurve.trials_from_log(result.stdout, planned, 0.6)
    assert flags.tolist() == [False, True, False, True, False]


def test_run_decks_fails_on_a_broken_deck(tmp_path):
    decks = {"good": "good deck\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n",
             "broken": "broken deck\nr1 a 0 1k\nv1 a 0 1\n.control\nlet x = nothere(1)\n.endc\n.end\n"}
    with pytest.raises(FitError, match="broken"):
        scurve.run_decks(tmp_path, decks)


# NOISE LOG

NOISE_LOG = """resting             =  -2.283895e-02
peak                =  -1.110716e-02 at=  6.542000e-06
noise_uv = 2.060710e+03
uv_per_e = 7.821193e+00
enc_e = 2.634777e+02
"""


def test_noise_from_log_known():
    values = scurve.noise_from_log(NOISE_LOG)
    assert values["enc_e"] == pytest.approx(263.4777)
    assert values["uv_per_e"] == pytest.approx(7.821193)


@pytest.mark.parametrize("log, match", [
    (NOISE_LOG.replace("enc_e = 2.634777e+02\n", ""), "0 lines of enc_e"),
    (NOISE_LOG + "enc_e = 2.634777e+02\n", "2 lines of enc_e"),
    (NOISE_LOG.replace("uv_per_e = 7.821193e+00", "uv_per_e = 7.82x"), "not a number"),
    (NOISE_LOG.replace("enc_e = 2.634777e+02", "enc_e = 5.269554e+02"), "over"),
    (NOISE_LOG.replace("noise_uv = 2.060710e+03", "noise_uv = nan"), "not positive"),
    (NOISE_LOG.replace("uv_per_e = 7.821193e+00", "uv_per_e = -7.821193e+00"), "not positive"),
])
def test_noise_from_log_rejects_garbled_logs(log, match):
    with pytest.raises(FitError, match=match):
        scurve.noise_from_log(log)


# ENVIRONMENT

def test_main_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(FitError, match="not set"):
        scurve.main()


def test_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert scurve.seed() == 7
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert scurve.seed() == 0
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(FitError, match="SIGNOFF_SEED"):
        scurve.seed()
