import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from liberty import Library, LibertyError  # noqa: E402

SMALL = CASES / "liberty_small.lib"
UNITS = ('time_unit : "1ns"; capacitive_load_unit (1, pf); '
         "slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;")


# pytest.approx has an absolute floor of 1e-12, which would pass any farad or second here
def close(value):
    return pytest.approx(value, rel=1e-6, abs=0)


def library_from(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return Library(path)


def edited_small(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    return library_from(tmp_path, text.replace(old, new))


# SMALL CASE
def test_units_and_pins():
    library = Library(SMALL)
    assert library.time_unit == close(1e-12)
    assert library.load_unit == close(1e-15)
    assert library.full_swing == {"rise": close(1 / 0.6), "fall": close(1 / 0.6)}
    assert library.capacitance("buffer", "A") == close(2.5e-15)
    assert library.direction("buffer", "A") == "input"
    assert library.direction("buffer", "Y") == "output"


def test_edges_interpolated_in_load():
    # Arc from A, first row (10 ps input): rise 12 and 36 ps, fall 6 and 30 ps
    # at 1 and 5 fF. Halfway is 24 and 18 ps between 20 and 80 %, so full
    # swing is 40 and 30 ps. The enable arc before it has no rise and is passed over.
    rise, fall = Library(SMALL).edges("buffer", "Y", 3e-15)
    assert rise == close(40e-12)
    assert fall == close(30e-12)


@pytest.mark.parametrize("load, rise, fall", [
    (0.0, 20e-12, 10e-12),
    (1e-15, 20e-12, 10e-12),
    (5e-15, 60e-12, 50e-12),
    (20e-15, 60e-12, 50e-12),
])
def test_edges_held_at_table_ends(load, rise, fall):
    edges = Library(SMALL).edges("buffer", "Y", load)
    assert edges == close((rise, fall))


def test_missing_cell_pin_or_arc_fails():
    library = Library(SMALL)
    with pytest.raises(LibertyError, match="no cell"):
        library.capacitance("absent", "A")
    with pytest.raises(LibertyError, match="no pin"):
        library.direction("buffer", "Z")
    with pytest.raises(LibertyError, match="no capacitance"):
        library.capacitance("buffer", "Y")
    with pytest.raises(LibertyError, match="no arc"):
        library.edges("buffer", "A", 1e-15)


# GARBLED TEXT
@pytest.mark.parametrize("text", [
    "cell (x) { area : 1; }",
    "library (g) { time_unit \"1ns\"; }",
    f"library (g) {{ {UNITS} cell (x) {{ area : 1; }}",
    f"library (g) {{ {UNITS} : 1; }}",
    "library (g) { time_unit : \"1 furlong\"; capacitive_load_unit (1, pf); }",
    "library (g) { time_unit : \"1ns\"; slew_lower_threshold_pct_rise : 20; }",
    'library (g) { time_unit : "1ns"; capacitive_load_unit (1, pf); }',
])
def test_garbled_text_fails(tmp_path, text):
    with pytest.raises(LibertyError):
        library_from(tmp_path, text)


def test_garbled_case_file_fails():
    with pytest.raises(LibertyError, match="capacitance"):
        Library(CASES / "liberty_garbled.lib")


def test_garbled_table_fails(tmp_path):
    library = edited_small(tmp_path, '"6, 30"', '"6, thirty"')
    with pytest.raises(LibertyError, match="not a number"):
        library.edges("buffer", "Y", 3e-15)
    library = edited_small(tmp_path, '"6, 30"', '"6"')
    with pytest.raises(LibertyError, match="full two-index table"):
        library.edges("buffer", "Y", 3e-15)


@pytest.mark.parametrize("text", ["library (g", f"library (g) {{ {UNITS} time_unit : 1ns"])
def test_cut_off_text_fails(tmp_path, text):
    with pytest.raises(LibertyError):
        library_from(tmp_path, text)


def test_load_unit_not_a_number_fails(tmp_path):
    with pytest.raises(LibertyError):
        edited_small(tmp_path, "capacitive_load_unit (1, ff)", "capacitive_load_unit (one, ff)")


def test_stray_brace_fails(tmp_path):
    with pytest.raises(LibertyError):
        edited_small(tmp_path, "  cell (buffer) {", "  }\n  cell (buffer) {")


# THRESHOLDS
def test_slew_derate_applied(tmp_path):
    # With a derate of 0.6 on 20-80 % thresholds the tables already hold full swing
    library = edited_small(tmp_path, "slew_derate_from_library : 1;", "slew_derate_from_library : 0.6;")
    assert library.edges("buffer", "Y", 3e-15) == close((24e-12, 18e-12))


def test_fall_thresholds_applied(tmp_path):
    text = SMALL.read_text().replace("pct_fall : 20", "pct_fall : 10").replace("pct_fall : 80", "pct_fall : 90")
    library = library_from(tmp_path, text)
    assert library.edges("buffer", "Y", 3e-15) == close((40e-12, 18e-12 / 0.8))
