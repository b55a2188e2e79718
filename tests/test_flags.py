import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flags  # noqa: E402

CASES = Path(__file__).parent / "cases"
US = 1e-6


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse(time, start, width=1 * US, high=1.2):
    return high if start <= time < start + width else 0.0


def train_table(path, flagged_windows, peaks_mv, first=40 * US, spacing=25 * US, count=8, decide=4 * US, kick_mv=0.0):
    """Each charge lifts inp from 1 to 3 us into its window, comp rises at decide
    in the flagged windows, and a kick adds kick_mv to inp 0.5 us after that."""
    rows, step = [], 0.1 * US
    for index in range(int((first + count * spacing + 5 * US) / step) + 1):
        time = index * step
        comp = max((pulse(time, first + window * spacing + decide) for window in flagged_windows), default=0.0)
        hit = max((pulse(time, first + window * spacing + 4 * US) for window in flagged_windows), default=0.0)
        inp = 0.680
        for window, peak in enumerate(peaks_mv):
            start = first + window * spacing + 1 * US
            if start <= time < start + 2 * US:
                inp = 0.680 + (peak + 18.0) * 1e-3
            if window in flagged_windows and first + window * spacing + decide + 0.5 * US <= time < start + 2 * US:
                inp += kick_mv * 1e-3
        rows.append((time, hit, comp, inp, 0.698))
    return write_table(path, ["time", "v(hit)", "v(comp)", "v(inp)", "v(inn)"], rows)


# TRAIN

def test_train_counts_flagged_windows(tmp_path):
    table = flags.read_table(train_table(tmp_path / "t.txt", [0, 1, 2, 4, 7], [9.0] * 8))
    figures = flags.train(table, 40 * US, 25 * US, 8, 0.6)
    assert figures["flagged"] == 5
    assert figures["flags"] == 5


def test_train_overdrive_is_smallest_peak_in_either_order(tmp_path):
    for peaks in ([12.0, 7.0, 20.0, 9.0, 9.0, 9.0, 9.0, 9.0], [9.0, 9.0, 9.0, 9.0, 9.0, 20.0, 12.0, 7.0]):
        table = flags.read_table(train_table(tmp_path / "t.txt", range(8), peaks))
        assert flags.train(table, 40 * US, 25 * US, 8, 0.6)["overdrive_mv"] == pytest.approx(7.0, abs=1e-6)


def test_train_overdrive_stops_where_comp_rises(tmp_path):
    table = flags.read_table(train_table(tmp_path / "t.txt", range(8), [9.0] * 8, decide=1.5 * US, kick_mv=15.0))
    assert flags.train(table, 40 * US, 25 * US, 8, 0.6)["overdrive_mv"] == pytest.approx(9.0, abs=1e-6)


def test_train_overdrive_before_comp_rises_is_the_value_reached(tmp_path):
    table = flags.read_table(train_table(tmp_path / "t.txt", range(8), [9.0] * 8, decide=0.5 * US))
    assert flags.train(table, 40 * US, 25 * US, 8, 0.6)["overdrive_mv"] == pytest.approx(-18.0, abs=1e-6)


def test_train_negative_overdrive_keeps_its_sign(tmp_path):
    table = flags.read_table(train_table(tmp_path / "t.txt", [], [-6.0] * 8))
    figures = flags.train(table, 40 * US, 25 * US, 8, 0.6)
    assert figures["flagged"] == 0
    assert figures["overdrive_mv"] == pytest.approx(-6.0, abs=1e-6)


def test_train_needs_the_whole_run(tmp_path):
    table = flags.read_table(train_table(tmp_path / "t.txt", range(8), [9.0] * 8, count=4))
    with pytest.raises(flags.BadInput):
        flags.train(table, 40 * US, 25 * US, 8, 0.6)


# WAKE

def wake_table(path, hit_starts, rst_fall=13 * US, in_at_fall=0.7, in_final=0.7, blank_mv=(0.0, 0.0)):
    """rst falls at 13 and 80 us, and inp - inn sits blank_mv off its final
    value until 1 us after each blanking end (31 and 98 us)."""
    rows, step = [], 0.05 * US
    for index in range(int(180 * US / step) + 1):
        time = index * step
        hit = max((pulse(time, start) for start in hit_starts), default=0.0)
        rst = 1.2 if time < rst_fall or 60 * US <= time < 80 * US else 0.0
        level = in_at_fall if time <= rst_fall + 1 * US else in_final
        inp = 0.680
        if time < rst_fall + 19 * US:
            inp += blank_mv[0] * 1e-3
        elif 60 * US <= time < 99 * US:
            inp += blank_mv[1] * 1e-3
        rows.append((time, hit, rst, level, inp, 0.698))
    return write_table(path, ["time", "v(hit)", "v(rst)", "v(in)", "v(inp)", "v(inn)"], rows)


def wake_figures(path):
    return flags.wake(flags.read_table(path), 1 * US, 41 * US, 66 * US, 100 * US, 18 * US, 0.6)


def test_wake_time_runs_from_release_to_flag(tmp_path):
    figures = wake_figures(wake_table(tmp_path / "w.txt", [45 * US]))
    assert figures["flag_us"] == pytest.approx(44.0, abs=0.05)
    assert figures["false_flags"] == 0
    assert figures["missed"] == 0
    assert figures["rst_fall_us"] == pytest.approx(12.0, abs=0.05)


def test_wake_early_flag_is_false_and_not_the_flag(tmp_path):
    figures = wake_figures(wake_table(tmp_path / "w.txt", [35 * US, 45 * US]))
    assert figures["flag_us"] == pytest.approx(44.0, abs=0.05)
    assert figures["false_flags"] == 1


def test_wake_counts_flags_in_the_quiet_run(tmp_path):
    figures = wake_figures(wake_table(tmp_path / "w.txt", [45 * US, 90 * US, 150 * US]))
    assert figures["false_flags"] == 2


def test_wake_missed_hit_is_late(tmp_path):
    figures = wake_figures(wake_table(tmp_path / "w.txt", []))
    assert figures["missed"] == 1
    assert figures["flag_us"] > 50


def test_wake_input_error_at_reset_release(tmp_path):
    figures = wake_figures(wake_table(tmp_path / "w.txt", [45 * US], in_at_fall=0.6990, in_final=0.7))
    assert figures["in_error_mv"] == pytest.approx(1.0, abs=0.01)


def test_wake_blanking_error_is_the_worse_release_in_either_order(tmp_path):
    for offsets in ((0.7, -1.3), (-1.3, 0.7)):
        figures = wake_figures(wake_table(tmp_path / "w.txt", [45 * US], blank_mv=offsets))
        assert figures["blank_error_mv"] == pytest.approx(1.3, abs=0.01)


def test_wake_blanking_settled_gives_zero(tmp_path):
    assert wake_figures(wake_table(tmp_path / "w.txt", [45 * US]))["blank_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wake_needs_rst_to_fall_after_each_release(tmp_path):
    table = flags.read_table(wake_table(tmp_path / "w.txt", [45 * US]))
    with pytest.raises(flags.BadInput):
        flags.wake(table, 1 * US, 41 * US, 85 * US, 90 * US, 18 * US, 0.6)


def quiet_table(path, hit_starts, blank_mv=0.0, stop=110 * US):
    """A run of its own released at 1 us: rst falls at 13 us, and inp - inn
    sits blank_mv off its final value until 32 us."""
    rows, step = [], 0.05 * US
    for index in range(int(stop / step) + 1):
        time = index * step
        hit = max((pulse(time, start) for start in hit_starts), default=0.0)
        rst = 1.2 if time < 13 * US else 0.0
        inp = 0.680 + (blank_mv * 1e-3 if time < 32 * US else 0.0)
        rows.append((time, hit, rst, 0.7, inp, 0.698))
    return write_table(path, ["time", "v(hit)", "v(rst)", "v(in)", "v(inp)", "v(inn)"], rows)


def separate_figures(first, quiet):
    return flags.wake(flags.read_table(first), 1 * US, 41 * US, 1 * US, 100 * US, 18 * US, 0.6,
                      flags.read_table(quiet))


def test_separate_quiet_run_settled(tmp_path):
    figures = separate_figures(wake_table(tmp_path / "w.txt", [45 * US]), quiet_table(tmp_path / "q.txt", []))
    assert figures["flag_us"] == pytest.approx(44.0, abs=0.05)
    assert figures["false_flags"] == 0
    assert figures["blank_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_separate_quiet_run_counts_its_own_flags(tmp_path):
    first = wake_table(tmp_path / "w.txt", [45 * US])
    assert separate_figures(first, quiet_table(tmp_path / "q.txt", [50 * US]))["false_flags"] == 1
    assert separate_figures(first, quiet_table(tmp_path / "q.txt", [0.2 * US, 50 * US]))["false_flags"] == 2


def test_separate_second_flag_after_the_charge_is_false(tmp_path):
    figures = separate_figures(wake_table(tmp_path / "w.txt", [45 * US, 150 * US]), quiet_table(tmp_path / "q.txt", []))
    assert figures["flag_us"] == pytest.approx(44.0, abs=0.05)
    assert figures["false_flags"] == 1


def test_separate_missed_hit_is_late(tmp_path):
    figures = separate_figures(wake_table(tmp_path / "w.txt", []), quiet_table(tmp_path / "q.txt", []))
    assert figures["missed"] == 1
    assert figures["flag_us"] > 50


def test_separate_blanking_error_is_the_worse_run_in_either_order(tmp_path):
    for first_mv, quiet_mv in ((0.7, -1.3), (-1.3, 0.7)):
        figures = separate_figures(wake_table(tmp_path / "w.txt", [45 * US], blank_mv=(first_mv, 0.0)),
                                   quiet_table(tmp_path / "q.txt", [], blank_mv=quiet_mv))
        assert figures["blank_error_mv"] == pytest.approx(1.3, abs=0.01)


def test_separate_quiet_run_too_short_fails(tmp_path):
    with pytest.raises(flags.BadInput):
        separate_figures(wake_table(tmp_path / "w.txt", [45 * US]), quiet_table(tmp_path / "q.txt", [], stop=90 * US))


def test_main_fails_without_the_quiet_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wake_table(tmp_path / "flags.txt", [45 * US])
    arguments = ["wake", "--release", "1u", "--charge", "41u", "--second-release", "1u", "--quiet-file", "quiet.txt"]
    assert flags.main(arguments) == 2
    quiet_table(tmp_path / "quiet.txt", [])
    assert flags.main(arguments) == 0


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(flags.BadInput):
        flags.read_table(tmp_path / "none.txt")


def test_garbled_file_fails():
    with pytest.raises(flags.BadInput):
        flags.read_table(CASES / "flags_garbled.txt")


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", ["time", "v(hit)", "v(inp)", "v(inn)"], [(0, 0, 0, 0), (1e-6, 0, 0, 0), (2e-6, 0, 0, 0)])
    with pytest.raises(flags.BadInput):
        flags.train(flags.read_table(path), 0, 1e-6, 1, 0.6)


def test_main_fails_without_level(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    train_table(tmp_path / "flags.txt", range(8), [9.0] * 8)
    assert flags.main(["train"]) == 2


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    train_table(tmp_path / "flags.txt", range(8), [9.0] * 8)
    assert flags.main(["train", "--spacing", "25u"]) == 0
    assert "flagged = 8" in capsys.readouterr().out


def test_seconds_reads_suffixes():
    assert flags.seconds("25.125u") == pytest.approx(25.125e-6)
    assert flags.seconds("10n") == pytest.approx(1e-8)
    with pytest.raises(flags.BadInput):
        flags.seconds("soon")


# SEQUENCER
def sequence_table(path, rst_at, pre_at, armed_at, armed_high=True):
    rows, step = [], 0.05 * US
    for index in range(int(40 * US / step) + 1):
        time = index * step
        armed = 1.2 if (time >= armed_at) == armed_high else 0.0
        rows.append((time, 1.2 if time < rst_at else 0.0, 1.2 if time < pre_at else 0.0, armed))
    return write_table(path, ["time", "v(rst)", "v(pre)", "v(armed)"], rows)


COUNTED = {"rst": 13, "pre": 17, "armed": 31}


def test_sequence_on_counted_edges(tmp_path):
    table = flags.read_table(sequence_table(tmp_path / "s.txt", 13.52 * US, 17.52 * US, 31.52 * US))
    figures = flags.sequence(table, 0.5 * US, 1 * US, COUNTED, 0.6)
    assert figures == {"rst_edge": 13, "pre_edge": 17, "armed_edge": 31}


@pytest.mark.parametrize("rst_at, pre_at, armed_at, name", [
    (12.52 * US, 17.52 * US, 31.52 * US, "rst"),  # one edge early
    (17.52 * US, 13.52 * US, 31.52 * US, "rst"),  # rst and pre swapped
    (13.52 * US, 18.2 * US, 31.52 * US, "pre"),   # late in the period
])
def test_sequence_off_its_edge_fails(tmp_path, rst_at, pre_at, armed_at, name):
    table = flags.read_table(sequence_table(tmp_path / "s.txt", rst_at, pre_at, armed_at))
    with pytest.raises(flags.BadInput, match=name):
        flags.sequence(table, 0.5 * US, 1 * US, COUNTED, 0.6)


def test_sequence_armed_must_rise(tmp_path):
    table = flags.read_table(sequence_table(tmp_path / "s.txt", 13.52 * US, 17.52 * US, 31.52 * US, armed_high=False))
    with pytest.raises(flags.BadInput, match="armed"):
        flags.sequence(table, 0.5 * US, 1 * US, COUNTED, 0.6)


def test_sequence_dead_sequencer_fails(tmp_path):
    table = flags.read_table(sequence_table(tmp_path / "s.txt", 50 * US, 50 * US, 50 * US))
    with pytest.raises(flags.BadInput, match="did not run"):
        flags.sequence(table, 0.5 * US, 1 * US, COUNTED, 0.6)


def test_main_train_needs_every_sequence_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    train_table(tmp_path / "flags.txt", range(8), [9.0] * 8)
    assert flags.main(["train", "--rst-edge", "13"]) == 2
