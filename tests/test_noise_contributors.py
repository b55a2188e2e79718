import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_contributors as nc  # noqa: E402

# The synthetic plot: device xa is 30 nV/rtHz white plus 1/f with a 10 kHz
# corner, device xb is 20 nV/rtHz white, from 100 Hz to 1 MHz.
WHITE_A = 9e-16 * (1e6 - 100)
FLICKER_A = 9e-16 * 1e4 * math.log(1e6 / 100)
WHITE_B = 4e-16 * (1e6 - 100)
TOTAL = WHITE_A + FLICKER_A + WHITE_B

NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xa.nsg13_lv_nmos",
         "onoise_n.xa.nsg13_lv_nmos_flicker", "onoise_n.xa.nsg13_lv_nmos_idid", "onoise_n.xb.nr1",
         "onoise_n.xb.nr1_body thermal noise"]


def synthetic_text():
    """The plot as ngspice writes noise1 in ASCII, 10 points a decade."""
    lines = ["Title: synthetic noise plot", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(NAMES)}", "No. Points: 41", "Variables:"]
    lines.append("\t0\tfrequency\tfrequency grid=3")
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(NAMES[1:], 1)]
    lines.append("Values:")
    for point in range(41):
        frequency = 100 * 10 ** (point / 10)
        flicker_a = math.sqrt(9e-16 * 1e4 / frequency)
        device_a = math.sqrt(9e-16 + flicker_a ** 2)
        output = math.sqrt(device_a ** 2 + 4e-16)
        values = [10 * output, output, device_a, flicker_a, 3e-8, 2e-8, 2e-8]
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for value in values]
        lines.append("")
    return "\n".join(lines) + "\n"


def synthetic(tmp_path):
    path = tmp_path / "noise1.raw"
    path.write_text(synthetic_text())
    return nc.read_raw(path)


def test_power_law_segments_are_exact():
    frequencies = [1e2, 1e3, 1e4]
    white = [2.0, 2.0, 2.0]
    flicker = [math.sqrt(5.0 / f) for f in frequencies]
    assert nc.power(frequencies, white, 1e2, 1e4) == pytest.approx(4.0 * (1e4 - 1e2), rel=1e-9)
    assert nc.power(frequencies, flicker, 1e2, 1e4) == pytest.approx(5.0 * math.log(100), rel=1e-9)
    assert nc.power(frequencies, white, 5e2, 2e3) == pytest.approx(4.0 * 1.5e3, rel=1e-9)


def test_shares_and_split_of_known_plot(tmp_path):
    result = nc.contributors(synthetic(tmp_path), 100, 1e6)
    assert result["total_v2"] == pytest.approx(TOTAL, rel=0.01)
    first, second = result["rows"]
    assert first["device"] == "xa" and second["device"] == "xb"
    assert first["share"] == pytest.approx((WHITE_A + FLICKER_A) / TOTAL, abs=0.005)
    assert second["share"] == pytest.approx(WHITE_B / TOTAL, abs=0.005)
    assert first["split"]["1/f"] == pytest.approx(FLICKER_A / (WHITE_A + FLICKER_A), abs=0.005)
    assert first["split"]["thermal"] == pytest.approx(WHITE_A / (WHITE_A + FLICKER_A), abs=0.005)


def test_band_limits_are_applied(tmp_path):
    result = nc.contributors(synthetic(tmp_path), 100, 1e4)
    white_a = 9e-16 * (1e4 - 100)
    flicker_a = 9e-16 * 1e4 * math.log(1e4 / 100)
    white_b = 4e-16 * (1e4 - 100)
    share = (white_a + flicker_a) / (white_a + flicker_a + white_b)
    assert result["rows"][0]["share"] == pytest.approx(share, abs=0.005)


def test_largest_first_in_either_file_order(tmp_path):
    vectors = synthetic(tmp_path)
    names = list(vectors)
    for order in (names, names[:3] + names[6:] + names[3:6]):
        result = nc.contributors({name: vectors[name] for name in order}, 100, 1e6)
        assert [row["device"] for row in result["rows"]] == ["xa", "xb"]
    swapped = dict(vectors)
    for name in names[3:6]:
        swapped[name] = [value / 10 for value in vectors[name]]
    result = nc.contributors(swapped, 100, 1e6)
    assert [row["device"] for row in result["rows"]] == ["xb", "xa"]


def test_cut_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(synthetic_text().splitlines()[:-6]) + "\n")
    with pytest.raises(nc.BadInput):
        nc.read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(nc.BadInput):
        nc.read_raw(tmp_path / "none.raw")
    assert nc.main([str(tmp_path / "none.raw")]) == 1


def test_text_in_values_fails(tmp_path):
    text = synthetic_text().replace("3.000000000000000e-08", "n/a", 1)
    path = tmp_path / "text.raw"
    path.write_text(text)
    with pytest.raises(nc.BadInput):
        nc.read_raw(path)


def test_plot_without_devices_fails(tmp_path):
    vectors = {name: values for name, values in synthetic(tmp_path).items() if not name.startswith("onoise_n.")}
    with pytest.raises(nc.BadInput):
        nc.contributors(vectors, 100, 1e6)
