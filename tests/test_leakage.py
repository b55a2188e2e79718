import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import leakage  # noqa: E402

CASES = Path(__file__).parent / "cases" / "leakage_deck"
PA = 1e-12


# SEARCH

def test_bisection_brackets_the_edge():
    calls = []

    def passes(leak):
        calls.append(leak)
        return leak < 537 * PA

    last, failing = leakage.largest_passing(passes, 0.0, 2000 * PA, 10 * PA)
    assert last < 537 * PA <= failing
    assert failing - last <= 10 * PA
    assert calls[:2] == [0.0, 2000 * PA]
    assert len(calls) == 2 + 8


def test_bisection_near_the_bottom():
    last, failing = leakage.largest_passing(lambda leak: leak < 3 * PA, 0.0, 2000 * PA, 10 * PA)
    assert last == 0.0
    assert 3 * PA <= failing <= 10 * PA


def test_passing_range_top_is_reported_without_edge():
    assert leakage.largest_passing(lambda leak: True, 0.0, 2000 * PA, 10 * PA) == (2000 * PA, None)


def test_swapped_sense_fails():
    with pytest.raises(leakage.SearchError, match="fails already"):
        leakage.largest_passing(lambda leak: leak > 537 * PA, 0.0, 2000 * PA, 10 * PA)


@pytest.mark.parametrize("low, high, resolution", [(2e-9, 0.0, 1e-11), (0.0, 2e-9, 0.0), (-1e-9, 2e-9, 1e-11)])
def test_bad_range_fails(low, high, resolution):
    with pytest.raises(leakage.SearchError, match="bad search range"):
        leakage.largest_passing(lambda leak: True, low, high, resolution)


# VERDICT

@pytest.mark.parametrize("flagged, quiet_flags, expected", [(8, 0, True), (7, 0, False), (8, 1, False), (0, 0, False)])
def test_verdict(flagged, quiet_flags, expected):
    assert leakage.verdict({"flagged": flagged}, {"flags": quiet_flags}) is expected


def test_verdict_without_quiet_run_fails():
    assert leakage.verdict({"flagged": 8}, None) is False


# DECK

def test_deck_drops_supplied_cells_and_sets_leak_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    text = leakage.deck(CASES / "train.sp", header, CASES / "netlist.spice", 537 * PA)
    lines = text.splitlines()
    assert lines[0].startswith("leakage case")
    assert lines[1] == f".include {header}"
    assert "r1 in out 1k" not in text
    assert ".subckt level in out vss" in text
    assert "ileak a 0 {leak}" in text
    assert lines.index(".param leak=0") < lines.index(".param leak=5.370000e-10")
    assert lines[-1] == ".end"
    assert text.count(".end\n") == 1


def test_deck_with_mixed_include_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n")
    with pytest.raises(leakage.SearchError, match="beside cells"):
        leakage.deck(CASES / "mixed_deck.sp", header, CASES / "netlist.spice", 0.0)


def test_deck_with_missing_include_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n")
    with pytest.raises(leakage.SearchError, match="no include"):
        leakage.deck(CASES / "missing_deck.sp", header, CASES / "netlist.spice", 0.0)


def test_deck_without_netlist_fails(tmp_path):
    with pytest.raises(leakage.SearchError, match="missing"):
        leakage.deck(CASES / "train.sp", tmp_path / "header.spice", tmp_path / "none.spice", 0.0)


# RUNS

def fake_ngspice(monkeypatch, returncode, log, table=None):
    def run(command, cwd, capture_output, text):
        if table is not None:
            (Path(cwd) / "flags.txt").write_text(table)
        return subprocess.CompletedProcess(command, returncode, stdout=log, stderr="")
    monkeypatch.setattr(leakage.subprocess, "run", run)


@pytest.mark.parametrize("returncode, log", [(1, "done\n"), (0, "Error: no such vector comp\n"),
                                             (0, "doAnalyses: TRAN:  Timestep too small\n")])
def test_failed_simulation_fails(monkeypatch, tmp_path, returncode, log):
    fake_ngspice(monkeypatch, returncode, log, table="time hit comp inp inn\n0 0 0 0 0\n1e-6 0 0 0 0\n")
    with pytest.raises(leakage.SearchError, match="failed"):
        leakage.run_train(tmp_path / "step", "title\n.end\n", 0.6)


def test_run_without_waveform_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, 0, "done\n")
    with pytest.raises(leakage.SearchError, match="failed"):
        leakage.run_train(tmp_path / "step", "title\n.end\n", 0.6)


def test_short_waveform_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, 0, "done\n", table="time hit comp inp inn\n0 0 0 0 0\n1e-6 0 0 0 0\n2e-6 0 0 0 0\n")
    with pytest.raises(leakage.flags.BadInput, match="ends before"):
        leakage.run_train(tmp_path / "step", "title\n.end\n", 0.6)


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    assert leakage.main([]) == 1
    assert "signoff sim" in capsys.readouterr().err
