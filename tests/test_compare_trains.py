import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import compare_trains  # noqa: E402

CASES = ROOT / "tests" / "cases"
US = 1e-6


def train(path, flag_times, offset_mv=0.0, offset_from=0.0, offset_to=0.0, step=0.02 * US, end=20 * US):
    """hit pulses 0.3 us wide at flag_times, inp - inn at -20 mV, moved by
    offset_mv between offset_from and offset_to."""
    lines = ["time v(hit) v(comp) v(inp) v(inn)"]
    for index in range(int(end / step) + 1):
        time = index * step
        hit = 1.2 if any(start <= time < start + 0.3 * US for start in flag_times) else 0.0
        inp = 0.680 + (offset_mv * 1e-3 if offset_from <= time < offset_to else 0.0)
        lines.append(f"{time:.9e} {hit} 0 {inp:.9e} 0.7")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(first, second):
    return compare_trains.compare(compare_trains.read_table(first), compare_trains.read_table(second),
                                  0.6, 0.5 * US, 1 * US, 5e-9)


def test_same_run_agrees(tmp_path):
    one = train(tmp_path / "a.txt", [3.6 * US, 9.6 * US])
    figures = run(one, one)
    assert figures["first_cycles"] == [3, 9]
    assert figures["same_cycles"] == 1
    assert figures["gap_mv"] == pytest.approx(0.0, abs=1e-9)


def test_gap_found_in_either_order(tmp_path):
    one = train(tmp_path / "a.txt", [3.6 * US])
    other = train(tmp_path / "b.txt", [3.6 * US], offset_mv=0.25, offset_from=12 * US, offset_to=13 * US)
    for first, second in ((one, other), (other, one)):
        figures = run(first, second)
        assert figures["gap_mv"] == pytest.approx(0.25, rel=1e-3)
        assert 12 <= figures["gap_at_us"] < 13


def test_flag_a_cycle_later_differs(tmp_path):
    one = train(tmp_path / "a.txt", [3.6 * US])
    other = train(tmp_path / "b.txt", [4.6 * US])
    figures = run(one, other)
    assert figures["first_cycles"] == [3] and figures["second_cycles"] == [4]
    assert figures["same_cycles"] == 0


def test_missing_flag_differs(tmp_path):
    figures = run(train(tmp_path / "a.txt", [3.6 * US, 9.6 * US]), train(tmp_path / "b.txt", [3.6 * US]))
    assert figures["same_cycles"] == 0


def script(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "compare_trains.py"), *map(str, args), "--level", "0.6"],
                          capture_output=True, text=True)


def test_main_exit_follows_the_limit(tmp_path):
    one = train(tmp_path / "a.txt", [3.6 * US])
    other = train(tmp_path / "b.txt", [3.6 * US], offset_mv=0.25, offset_from=12 * US, offset_to=13 * US)
    assert script(one, one).returncode == 0
    result = script(one, other)
    assert result.returncode == 1 and "differ" in result.stdout


def test_missing_and_garbled_files_fail(tmp_path):
    one = train(tmp_path / "a.txt", [3.6 * US])
    for bad in (tmp_path / "absent.txt", CASES / "flags_garbled.txt"):
        result = script(one, bad)
        assert result.returncode == 2 and "error" in result.stderr


def test_gap_before_the_start_is_left_out(tmp_path):
    one = train(tmp_path / "a.txt", [3.6 * US])
    other = train(tmp_path / "b.txt", [3.6 * US], offset_mv=0.25, offset_from=2 * US, offset_to=3 * US)
    figures = compare_trains.compare(compare_trains.read_table(one), compare_trains.read_table(other),
                                     0.6, 0.5 * US, 1 * US, 5e-9, start=4 * US)
    assert figures["gap_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["first_cycles"] == [3]


def test_start_outside_the_run_fails(tmp_path):
    one = train(tmp_path / "a.txt", [3.6 * US])
    with pytest.raises(compare_trains.BadInput):
        compare_trains.compare(compare_trains.read_table(one), compare_trains.read_table(one),
                               0.6, 0.5 * US, 1 * US, 5e-9, start=30 * US)
