import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import noise_hits  # noqa: E402
from noise_contributors import BadInput  # noqa: E402


def write_raw(path, frequencies, density):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 2", f"No. Points: {len(frequencies)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tonoise_spectrum\tnoise", "Values:"]
    for index, (f, d) in enumerate(zip(frequencies, density)):
        lines.append(f" {index}\t{f:.10e}")
        lines.append(f"\t{d:.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_model_log(path, thresholds):
    path.write_text("".join(f"model_threshold_code{code}_e = {value}\n"
                            for code, value in enumerate(thresholds)))


def white(low, high):
    frequencies = np.logspace(np.log10(low), np.log10(high), 61)
    return list(frequencies), [1e-6] * len(frequencies)


def test_white_band_rate():
    frequencies, density = white(1e3, 1e6)
    rate = noise_hits.upcrossing_rate(frequencies, density, 1e3, 1e6)
    expected = math.sqrt((1e6 ** 3 - 1e3 ** 3) / (3 * (1e6 - 1e3)))
    assert rate == pytest.approx(expected, rel=1e-3)


def test_rate_scales_with_band_not_level():
    frequencies, density = white(1e3, 2e6)
    wide = noise_hits.upcrossing_rate(frequencies, density, 1e3, 2e6)
    louder = noise_hits.upcrossing_rate(frequencies, [10 * d for d in density], 1e3, 2e6)
    narrow = noise_hits.upcrossing_rate(*white(1e3, 1e6), 1e3, 1e6)
    assert louder == pytest.approx(wide)
    assert wide / narrow == pytest.approx(2, rel=1e-3)


def test_hit_rate_known():
    assert noise_hits.noise_hit_rate(600, 300, 1e5) == pytest.approx(1e5 * math.exp(-2))
    assert noise_hits.noise_hit_rate(900, 300, 1e5) < noise_hits.noise_hit_rate(600, 300, 1e5)


@pytest.mark.parametrize("order", [("quiet", "noisy"), ("noisy", "quiet")])
def test_lowest_code_takes_worst_corner(order):
    steps = [300.0 * (code + 1) for code in range(16)]
    values = {"quiet": 200.0, "noisy": 400.0}
    thresholds = {name: steps for name in order}
    enc = {name: values[name] for name in order}
    crossings = {name: 1e5 for name in order}
    target = 1.0 / 3600
    code, worst = noise_hits.lowest_code(thresholds, enc, crossings, target)
    needed = 400 * math.sqrt(2 * math.log(1e5 / target))
    assert steps[code] >= needed > steps[code - 1]
    assert worst == pytest.approx(noise_hits.noise_hit_rate(steps[code], 400, 1e5))


def test_lowest_code_unreachable():
    with pytest.raises(BadInput):
        noise_hits.lowest_code({"typ": [10.0] * 16}, {"typ": 300.0}, {"typ": 1e5}, 1e-4)


@pytest.mark.parametrize("frequencies, density", [
    ([1e3, 1e3, 1e4], [1e-6] * 3),
    ([1e3, 1e4], [0.0, 0.0]),
    ([1e3], [1e-6]),
    ([1e3, 1e4], [1e-6]),
])
def test_bad_spectrum(frequencies, density):
    with pytest.raises(BadInput):
        noise_hits.upcrossing_rate(frequencies, density, 1e3, 1e4)


def test_main_on_files(tmp_path, capsys):
    frequencies, density = white(100, 1e8)
    write_raw(tmp_path / "noise1.raw", frequencies, density)
    (tmp_path / "run.log").write_text("noise_uv = 2.0e+03\nenc_e = 2.500000e+02\n")
    write_model_log(tmp_path / "command.log", [300.0 * (code + 1) for code in range(16)])
    status = noise_hits.main(["--corner", "typ", str(tmp_path / "noise1.raw"), str(tmp_path / "run.log"),
                              str(tmp_path / "command.log")])
    out = capsys.readouterr().out
    assert status == 0
    rate = math.sqrt((1e8 ** 3 - 100 ** 3) / (3 * (1e8 - 100)))
    assert f"typ_crossings_khz = {rate / 1e3:.6g}" in out
    needed = 250 * math.sqrt(2 * math.log(rate * 3600))
    code = next(code for code in range(16) if 300.0 * (code + 1) >= needed)
    assert f"lowest_code = {code}\n" in out


@pytest.mark.parametrize("garble", ["missing_raw", "no_enc", "two_enc", "text_threshold", "short_model"])
def test_main_fails_on_garbled(tmp_path, capsys, garble):
    frequencies, density = white(100, 1e8)
    write_raw(tmp_path / "noise1.raw", frequencies, density)
    (tmp_path / "run.log").write_text("enc_e = 2.5e+02\n")
    write_model_log(tmp_path / "command.log", [300.0 * (code + 1) for code in range(16)])
    if garble == "missing_raw":
        (tmp_path / "noise1.raw").unlink()
    elif garble == "no_enc":
        (tmp_path / "run.log").write_text("noise_uv = 2.0e+03\n")
    elif garble == "two_enc":
        (tmp_path / "run.log").write_text("enc_e = 2.5e+02\nenc_e = 3.5e+02\n")
    elif garble == "text_threshold":
        text = (tmp_path / "command.log").read_text().replace("= 900.0", "= nine")
        (tmp_path / "command.log").write_text(text)
    else:
        write_model_log(tmp_path / "command.log", [300.0 * (code + 1) for code in range(15)])
    status = noise_hits.main(["--corner", "typ", str(tmp_path / "noise1.raw"), str(tmp_path / "run.log"),
                              str(tmp_path / "command.log")])
    assert status == 2
    assert "error:" in capsys.readouterr().err
