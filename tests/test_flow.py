import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402

TIMING = {"slow": CASES / "flow_timing_slow.log", "fast": CASES / "flow_timing_fast.log"}


def timing_logs(tmp_path, slow, fast):
    logs = {}
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        path = tmp_path / f"timing_{corner}.log"
        path.write_text(f"slack setup {corner} {setup}\nslack hold {corner} {hold}\n")
        logs[corner] = path
    return logs


# KNOWN REPORTS
def test_figures_of_known_reports():
    values = figures.figures(TIMING, CASES / "flow_markers.log", CASES / "flow_drc.lyrdb",
                             CASES / "flow_routed.log")
    assert values == {
        "setup_slack_ns": pytest.approx(49.4536, abs=1e-9),
        "hold_slack_ns": pytest.approx(0.1234, abs=1e-9),
        # 2 router, 1 antenna, 1 unrouted, then 2 M1.b and 1 of a rule the report does not describe
        "violations": 7,
        "density_markers": 2,
        "routed_failures": 3,
        "routed_unknown_outputs": 1,
    }


def test_drc_splits_density_rules():
    assert figures.read_drc(CASES / "flow_drc.lyrdb") == (3, 2)


def test_command_line(capsys):
    status = figures.main(["--timing", f"slow={TIMING['slow']}", "--timing", f"fast={TIMING['fast']}",
                           "--markers", str(CASES / "flow_markers.log"), "--drc", str(CASES / "flow_drc.lyrdb"),
                           "--routed", str(CASES / "flow_routed.log")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 49.4536",
        "hold_slack_ns = 0.1234",
        "violations = 7",
        "density_markers = 2",
        "routed_failures = 3",
        "routed_unknown_outputs = 1",
    ]


# WORST OF TWO CORNERS
@pytest.mark.parametrize("slow, fast, setup, hold", [
    (("12.5", "0.30"), ("40.0", "0.02"), 12.5, 0.02),
    (("40.0", "0.02"), ("12.5", "0.30"), 12.5, 0.02),
    (("3.0", "-0.015"), ("-2.5", "0.4"), -2.5, -0.015),
    (("-2.5", "0.4"), ("3.0", "-0.015"), -2.5, -0.015),
])
def test_worst_slack_either_corner(tmp_path, slow, fast, setup, hold):
    worst = figures.worst_slacks(timing_logs(tmp_path, slow, fast))
    assert worst == (pytest.approx(setup, abs=1e-12), pytest.approx(hold, abs=1e-12))


# MISSING AND GARBLED REPORTS
def test_missing_corner_fails():
    with pytest.raises(ReportError, match="fast"):
        figures.worst_slacks({"slow": TIMING["slow"]})


def test_wrong_corner_in_log_fails():
    with pytest.raises(ReportError, match="corner slow"):
        figures.worst_slacks({"slow": TIMING["slow"], "fast": TIMING["slow"]})


def test_untimed_design_fails(tmp_path):
    logs = timing_logs(tmp_path, ("1e+30", "0.2"), ("30.0", "0.1"))
    with pytest.raises(ReportError, match="no path was timed"):
        figures.worst_slacks(logs)


@pytest.mark.parametrize("reader, name", [
    (lambda path: figures.read_slacks(path, "fast"), "flow_timing_garbled.log"),
    (figures.read_markers, "flow_markers_garbled.log"),
    (figures.read_drc, "flow_drc_garbled.lyrdb"),
    (figures.read_routed, "flow_routed_garbled.log"),
])
def test_garbled_report_fails(reader, name):
    with pytest.raises(ReportError):
        reader(CASES / name)


@pytest.mark.parametrize("reader", [
    lambda path: figures.read_slacks(path, "slow"),
    figures.read_markers,
    figures.read_drc,
    figures.read_routed,
])
def test_missing_report_fails(tmp_path, reader):
    with pytest.raises(ReportError, match="No such file"):
        reader(tmp_path / "absent.log")


def test_other_xml_is_no_drc_report(tmp_path):
    path = tmp_path / "other.xml"
    path.write_text("<report><items/></report>")
    with pytest.raises(ReportError, match="not a KLayout report"):
        figures.read_drc(path)


def test_command_line_fails_on_missing_report(tmp_path, capsys):
    status = figures.main(["--timing", f"slow={TIMING['slow']}", "--timing", f"fast={TIMING['fast']}",
                           "--markers", str(CASES / "flow_markers.log"), "--drc", str(tmp_path / "absent.lyrdb"),
                           "--routed", str(CASES / "flow_routed.log")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "absent.lyrdb" in captured.err
