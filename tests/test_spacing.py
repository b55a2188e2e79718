import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fitting  # noqa: E402
import spacing  # noqa: E402
from fitting import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# TOY CHANNEL
# A 2 us high-pass on the injection and an ideal comparator at -50 mV: a
# 6000 e step (96.1 mV) holds comp high for 2 us * ln(96.1 / 50), 1.31 us, and
# the tail of the first hit lowers the threshold of the second.
TOY = """toy channel for the spacing bisections
vinj inj 0 pwl(0 0 5u 0)
chp inj hp 1n
rhp hp 0 2k
bcomp comp 0 v = v(hp) < -0.05 ? 1.2 : 0
.control
{control}
.endc
.end
"""
TAU, TRIP = 2e-6, 0.05
STEP = 6000 * fitting.ELECTRON / 1e-14


def run_toy(tmp_path, control):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    (tmp_path / "toy.sp").write_text(TOY.format(control=control))
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_pair_on_toy(tmp_path):
    log = run_toy(tmp_path, spacing.pair_control(0.6))
    resolved, width = spacing.resolved_from_log(log)
    expected = TAU * math.log(STEP / TRIP)
    assert width == pytest.approx(expected, abs=0.05e-6)
    assert expected <= resolved <= expected + spacing.PAIR_RESOLUTION + 0.05e-6


@pytest.mark.parametrize("gap", [2e-6, 4e-6])
def test_follow_on_toy(tmp_path, gap):
    log = run_toy(tmp_path, spacing.follow_control(gap, 0.6, 0, 9000))
    threshold = fitting.threshold_from_log(log, 0, 9000, 0.6, spacing.RESOLUTION)
    tail = STEP * math.exp(-gap / TAU)
    expected = (TRIP - tail) * 1e-14 / fitting.ELECTRON
    assert threshold == pytest.approx(expected, rel=0.03)


def test_pair_log_known():
    text = (CASES / "spacing_pair.log").read_text()
    resolved, width = spacing.resolved_from_log(text)
    assert resolved == pytest.approx(1.35156e-6)
    assert width == pytest.approx(6.33057e-6 - 5.00537e-6)


@pytest.mark.parametrize("old, new", [
    ("bracket", "done"),
    ("pair 1E-05 2", "pair 1E-05 1"),
    ("pair 1E-06 1", "pair 1E-06 2"),
    ("pair 3.25E-06 2", "pair 3.25E-06 3"),
    ("bracket 1.28125E-06", "bracket 1.1E-06"),
    ("pair 1E-05 2 5.00537E-06 6.33057E-06", "pair 1E-05 2 5.00537E-06 0"),
    ("pair 1E-05 2 5.00537E-06", "pair 1E-05 2 x"),
])
def test_pair_log_garbled(old, new):
    text = (CASES / "spacing_pair.log").read_text()
    assert old in text
    with pytest.raises(FitError):
        spacing.resolved_from_log(text.replace(old, new, 1))


def test_pair_log_missing():
    with pytest.raises(FitError):
        spacing.resolved_from_log("")


def test_follow_control_places_both_hits():
    text = spacing.follow_control(12e-6, 0.6)
    assert f"{spacing.HIT + 12e-6}" in text and f"from={spacing.HIT + 12e-6}" in text
    assert f"-{spacing.FIRST * fitting.ELECTRON / 1e-14}"[:8] in text


def test_single_bisection_on_toy(tmp_path):
    control = fitting.bisection_control("vinj", spacing.HIT, 0, 9000, 10, spacing.HIT + spacing.SETTLE, 0.6)
    log = run_toy(tmp_path, control)
    threshold = fitting.threshold_from_log(log, 0, 9000, 0.6, 10)
    assert threshold == pytest.approx(TRIP * 1e-14 / fitting.ELECTRON, rel=0.01)

