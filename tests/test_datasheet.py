import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as plots  # noqa: E402
import datasheet_table as table  # noqa: E402

CASES = ROOT / "tests" / "cases"
PLOTS = CASES / "datasheet_plots"
SMALL = CASES / "datasheet_table"


# PLOT READERS

def test_figures_of_a_log():
    figures = plots.read_figures(PLOTS / "figures.log", ["pm_deg", "ugf_hz", "comp_peak_v"])
    assert figures == {"pm_deg": 96.1943, "ugf_hz": 159455.0, "comp_peak_v": 3.20008e-05}


@pytest.mark.parametrize("path, names", [
    (PLOTS / "figures_garbled.log", ["pm_deg"]),
    (PLOTS / "figures.log", ["pm_deg", "enc_e"]),
    (PLOTS / "no_such.log", ["pm_deg"]),
])
def test_figures_garbled_or_missing_fail(path, names):
    with pytest.raises(plots.BadRun):
        plots.read_figures(path, names)


def test_columns_of_a_one_pole_loop():
    wave = plots.read_columns(PLOTS / "loop.txt", ("frequency", "gain", "phase"))
    assert len(wave["frequency"]) == 9
    assert wave["gain"][2] == pytest.approx(1000 / np.sqrt(2), rel=1e-9)
    assert wave["phase"][2] == pytest.approx(-45.0)
    assert wave["phase"][-1] == pytest.approx(-90.0, abs=1e-3)


@pytest.mark.parametrize("path, names", [
    (PLOTS / "loop_garbled.txt", ("frequency", "gain", "phase")),
    (PLOTS / "loop.txt", ("frequency", "phase", "gain")),
    (PLOTS / "no_such.txt", ("frequency", "gain", "phase")),
])
def test_columns_garbled_or_missing_fail(path, names):
    with pytest.raises(plots.BadRun):
        plots.read_columns(path, names)


def test_columns_that_run_backwards_fail(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" time  out\n 2.0e-6  0.5\n 1.0e-6  0.6\n")
    with pytest.raises(plots.BadRun, match="does not rise"):
        plots.read_columns(path, ("time", "out"))


def test_scurve_file():
    charge, trials, detected = plots.read_scurve(PLOTS / "scurve.csv")
    assert list(charge[[0, 4, 8]]) == [2500, 3000, 3500]
    assert set(trials) == {100}
    assert list(detected[[0, 4, 8]]) == [2, 50, 98]


@pytest.mark.parametrize("text", [
    "charge_e,detected,trials\n1,10,2\n2,10,5\n3,10,9\n",
    "charge_e,trials,detected\n1,10,2\n2,10,5\n",
    "charge_e,trials,detected\n1,10,2\n3,10,5\n2,10,9\n",
    "charge_e,trials,detected\n1,10,2\n2,0,0\n3,10,9\n",
    "charge_e,trials,detected\n1,10,2\n2,10,five\n3,10,9\n",
])
def test_scurve_garbled_fails(tmp_path, text):
    path = tmp_path / "scurve.csv"
    path.write_text(text)
    with pytest.raises(plots.BadRun):
        plots.read_scurve(path)


def test_scurve_with_more_detected_than_trials_fails():
    with pytest.raises(plots.BadRun, match="140 detected of 100"):
        plots.read_scurve(PLOTS / "scurve_garbled.csv")


def test_scurve_missing_fails(tmp_path):
    with pytest.raises(plots.BadRun):
        plots.read_scurve(tmp_path / "scurve.csv")


def test_cell_views_skip_comments_that_name_no_cell():
    views = plots.cell_views(PLOTS / "cells.spice")
    assert views == {"coupling": "extracted", "bias": "schematic", "csa": "schematic", "sg13g2_inv_1": "schematic"}
    assert plots.view_text(views) == "schematic bias, csa; extracted coupling (C only)"


@pytest.mark.parametrize("name", ["cells_none.spice", "no_such.spice"])
def test_cell_views_without_cells_fail(name):
    with pytest.raises(plots.BadRun):
        plots.cell_views(PLOTS / name)


def test_sequencer_view_takes_the_last_definition(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param sequencer_mixed=0\n.param sequencer_mixed=1\n.end\n")
    assert plots.sequencer_mixed(deck)
    deck.write_text("title\n.param sequencer_mixed=1\n.param sequencer_mixed=0\n.end\n")
    assert not plots.sequencer_mixed(deck)
    deck.write_text("title\n.end\n")
    with pytest.raises(plots.BadRun):
        plots.sequencer_mixed(deck)


def test_stamp():
    assert plots.read_stamp(PLOTS / "commit.txt") == "c4a2f58-dirty"
    with pytest.raises(plots.BadRun):
        plots.read_stamp(PLOTS / "commit_garbled.txt")
    with pytest.raises(plots.BadRun):
        plots.read_stamp(PLOTS / "no_such.txt")


# S-CURVE PLOT

def test_scurve_plot_is_a_small_png(tmp_path):
    figures = {"threshold_e": 3000.0, "sigma_e": 250.0, "threshold_error_e": 12.0, "sigma_error_e": 15.0}
    path = plots.plot_scurve(PLOTS / "scurve.csv", figures, tmp_path / "scurve.png", "test case")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < path.stat().st_size < plots.LARGEST_PNG


def test_scurve_fit_curve_passes_the_case_counts():
    charge, trials, detected = plots.read_scurve(PLOTS / "scurve.csv")
    expected = plots.erf_curve(charge, 3000, 250)
    assert np.max(np.abs(expected - detected / trials)) <= 0.005


def test_scurve_plot_with_no_sigma_fails(tmp_path):
    with pytest.raises(plots.BadRun):
        plots.plot_scurve(PLOTS / "scurve.csv", {"threshold_e": 3000.0, "sigma_e": 0.0}, tmp_path / "s.png", "")
    assert not (tmp_path / "s.png").exists()


def test_plot_over_the_size_limit_fails_and_is_removed(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "LARGEST_PNG", 1000)
    figures = {"threshold_e": 3000.0, "sigma_e": 250.0}
    with pytest.raises(plots.BadRun, match="over 1000"):
        plots.plot_scurve(PLOTS / "scurve.csv", figures, tmp_path / "scurve.png", "test case")
    assert not (tmp_path / "scurve.png").exists()


def test_plot_of_a_missing_run_fails_and_writes_nothing(tmp_path):
    status = plots.main(["--waves", str(tmp_path / "none"), "--stamp", str(PLOTS / "commit.txt"),
                         "--out", str(tmp_path / "plots"), "--figures", "loop"])
    assert status == 1
    assert not (tmp_path / "plots" / "loop.png").exists()


def test_loop_plot_of_a_small_run(tmp_path):
    for bench in ("loop_bode", "loop_reset_bode"):
        for corner in plots.CORNERS:
            folder = tmp_path / "run" / "spec" / bench / corner
            folder.mkdir(parents=True)
            for name in ("loop.txt", "cells.spice"):
                shutil.copy(PLOTS / name, folder / name)
            shutil.copy(PLOTS / "figures.log", folder / "run.log")
    status = plots.main(["--waves", str(tmp_path / "run"), "--stamp", str(PLOTS / "commit.txt"),
                         "--out", str(tmp_path / "plots"), "--figures", "loop"])
    assert status == 0
    assert (tmp_path / "plots" / "loop.png").stat().st_size < plots.LARGEST_PNG


# TABLE

def small_table(values="values.csv", report="report.json"):
    config = table.read_config(SMALL / "signoff" / "small.toml", SMALL)
    found = table.read_values(SMALL / values, config["corners"])
    _, states = table.read_report(SMALL / report)
    return {row[0]: row for row in table.table_rows(config, found, states, SMALL)}


@pytest.mark.parametrize("values", ["values.csv", "values_reversed.csv"])
def test_table_takes_least_and_greatest_in_either_order(values):
    rows = small_table(values)
    assert rows["alpha"][2:7] == ["1 min", "2", "5", "9", "mV"]
    assert rows["beta"][1:7] == ["loop.pm_deg, sigma of 30 samples", "55 min", "58.5", "61", "70.5", "deg"]


def test_table_rows_at_one_corner_and_not_measured():
    rows = small_table()
    assert rows["gamma"][3:6] == ["5.50", "not run", "5.50"]
    assert rows["delta"][3:6] == ["not measured"] * 3
    assert rows["delta"][7:] == ["not run", "open, pending"]
    assert rows["stretchy"][8] == "stretch, missed"


def test_table_views_follow_decks_and_drawn_cells():
    rows = small_table()
    assert rows["alpha"][7] == "schematic, core extracted"
    assert rows["beta"][7] == "schematic"
    assert rows["gamma"][7] == "model and transistors (schematic, core extracted)"


def test_table_output_says_it_is_generated(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(SMALL / "values.csv", run / "spec" / "values.csv")
    shutil.copy(SMALL / "report.json", run / "report.json")
    status = table.main(["--root", str(SMALL), "--config", "signoff/small.toml", "--run", str(run)])
    text = capsys.readouterr().out
    assert status == 0
    assert text.startswith("Generated by scripts/datasheet_table.py")
    assert "| alpha | gain.peak_mv | 1 min | 2 | 5 | 9 | mV |" in text


def test_table_of_a_missing_run_fails(tmp_path, capsys):
    status = table.main(["--root", str(SMALL), "--config", "signoff/small.toml", "--run", str(tmp_path)])
    assert status == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("values, report", [
    ("values_garbled.csv", "report.json"),
    ("no_such.csv", "report.json"),
    ("values.csv", "report_garbled.json"),
    ("values.csv", "no_such.json"),
])
def test_table_garbled_or_missing_input_fails(values, report):
    with pytest.raises(table.BadInput):
        small_table(values, report)


@pytest.mark.parametrize("line", [
    "alpha,typ,5.0,mV,schematic",
    "alpha,cold,5.0,mV,schematic",
    "alpha,typ,5.0,mV,guessed",
    "omega,typ,5.0,mV,schematic",
])
def test_table_duplicate_unknown_or_extra_value_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text((SMALL / "values.csv").read_text().replace("alpha,typ,5.0,mV,schematic", line) + line + "\n")
    config = table.read_config(SMALL / "signoff" / "small.toml", SMALL)
    _, states = table.read_report(SMALL / "report.json")
    with pytest.raises(table.BadInput):
        table.table_rows(config, table.read_values(path, config["corners"]), states, SMALL)


def test_table_row_with_a_value_missing_at_a_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((SMALL / "values.csv").read_text().replace("alpha,slow,2.0,mV,schematic\n", ""))
    config = table.read_config(SMALL / "signoff" / "small.toml", SMALL)
    _, states = table.read_report(SMALL / "report.json")
    with pytest.raises(table.BadInput, match="alpha at slow"):
        table.table_rows(config, table.read_values(path, config["corners"]), states, SMALL)


def test_table_missing_include_fails(tmp_path):
    config = tmp_path / "signoff" / "broken.toml"
    config.parent.mkdir()
    config.write_text('include = ["signoff/nokit.limits.toml"]\n')
    with pytest.raises(table.BadInput):
        table.read_config(config, tmp_path)


# HIT SPACING

def test_spacing_file():
    rows = plots.read_spacing(PLOTS / "spacing.csv")
    assert [row[0] for row in rows] == [5, 12, 25, 50, 100]
    assert rows[1] == (12, 3985.8, 3993.9)
    assert rows[0][2] is None and rows[-1][2] is None


@pytest.mark.parametrize("old, new", [
    ("spacing_us,model_e,transistor_e", "spacing,model,transistor"),
    ("12,3985.8,3993.9", "12,3985.8"),
    ("25,3317.9", "25,x"),
    ("50,3045.4", "4,3045.4"),
])
def test_spacing_garbled_fails(tmp_path, old, new):
    text = (PLOTS / "spacing.csv").read_text()
    assert old in text
    path = tmp_path / "spacing.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(plots.BadRun):
        plots.read_spacing(path)


def test_spacing_without_transistors_fails(tmp_path):
    path = tmp_path / "spacing.csv"
    path.write_text("spacing_us,model_e,transistor_e\n5,3643.1,\n100,2966.3,\n")
    with pytest.raises(plots.BadRun):
        plots.read_spacing(path)


def test_spacing_missing_fails(tmp_path):
    with pytest.raises(plots.BadRun):
        plots.read_spacing(tmp_path / "spacing.csv")
