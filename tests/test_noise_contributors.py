import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_contributors as nc  # noqa: E402

CASES = Path(__file__).parent / "cases"

# The synthetic plot: device xa is 30 nV/rtHz white plus 1/f with a 10 kHz
# corner, device xb is 20 nV/rtHz white, from 100 Hz to 1 MHz.
WHITE_A = 9e-16 * (1e6 - 100)
FLICKER_A = 9e-16 * 1e4 * math.log(1e6 / 100)
WHITE_B = 4e-16 * (1e6 - 100)
TOTAL = WHITE_A + FLICKER_A + WHITE_B


def synthetic():
    return nc.read_raw(CASES / "noise1_synthetic.raw")


def test_power_law_segments_are_exact():
    frequencies = [1e2, 1e3, 1e4]
    white = [2.0, 2.0, 2.0]
    flicker = [math.sqrt(5.0 / f) for f in frequencies]
    assert nc.power(frequencies, white, 1e2, 1e4) == pytest.approx(4.0 * (1e4 - 1e2), rel=1e-9)
    assert nc.power(frequencies, flicker, 1e2, 1e4) == pytest.approx(5.0 * math.log(100), rel=1e-9)
    assert nc.power(frequencies, white, 5e2, 2e3) == pytest.approx(4.0 * 1.5e3, rel=1e-9)


def test_shares_and_split_of_known_plot():
    result = nc.contributors(synthetic(), 100, 1e6)
    assert result["total_v2"] == pytest.approx(TOTAL, rel=0.01)
    first, second = result["rows"]
    assert first["device"] == "xa" and second["device"] == "xb"
    assert first["share"] == pytest.approx((WHITE_A + FLICKER_A) / TOTAL, abs=0.005)
    assert second["share"] == pytest.approx(WHITE_B / TOTAL, abs=0.005)
    assert first["split"]["1/f"] == pytest.approx(FLICKER_A / (WHITE_A + FLICKER_A), abs=0.005)
    assert first["split"]["thermal"] == pytest.approx(WHITE_A / (WHITE_A + FLICKER_A), abs=0.005)


def test_band_limits_are_applied():
    result = nc.contributors(synthetic(), 100, 1e4)
    white_a = 9e-16 * (1e4 - 100)
    flicker_a = 9e-16 * 1e4 * math.log(1e4 / 100)
    white_b = 4e-16 * (1e4 - 100)
    share = (white_a + flicker_a) / (white_a + flicker_a + white_b)
    assert result["rows"][0]["share"] == pytest.approx(share, abs=0.005)


def test_largest_first_in_either_file_order():
    vectors = synthetic()
    names = list(vectors)
    for order in (names, names[:3] + names[6:] + names[3:6]):
        result = nc.contributors({name: vectors[name] for name in order}, 100, 1e6)
        assert [row["device"] for row in result["rows"]] == ["xa", "xb"]
    swapped = dict(vectors)
    for name in names[3:6]:
        swapped[name] = [value / 10 for value in vectors[name]]
    result = nc.contributors(swapped, 100, 1e6)
    assert [row["device"] for row in result["rows"]] == ["xb", "xa"]


def test_garbled_file_fails():
    with pytest.raises(nc.BadInput):
        nc.read_raw(CASES / "noise1_garbled.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(nc.BadInput):
        nc.read_raw(tmp_path / "none.raw")
    assert nc.main([str(tmp_path / "none.raw")]) == 1


def test_text_in_values_fails(tmp_path):
    text = (CASES / "noise1_synthetic.raw").read_text().replace("3.618010503025108e-08", "n/a", 1)
    path = tmp_path / "text.raw"
    path.write_text(text)
    with pytest.raises(nc.BadInput):
        nc.read_raw(path)


def test_plot_without_devices_fails():
    vectors = {name: values for name, values in synthetic().items() if not name.startswith("onoise_n.")}
    with pytest.raises(nc.BadInput):
        nc.contributors(vectors, 100, 1e6)
