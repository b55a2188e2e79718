import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fitting  # noqa: E402
from fitting import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# READERS

def test_read_table_known(tmp_path):
    write_table(tmp_path / "t.txt", ["a", "b"], [[1, 2], [3, 4]])
    assert fitting.read_table(tmp_path / "t.txt", 2).tolist() == [[1, 2], [3, 4]]


def test_read_table_missing_garbled_and_short(tmp_path):
    with pytest.raises(FitError):
        fitting.read_table(tmp_path / "none.txt", 2)
    with pytest.raises(FitError):
        fitting.read_table(CASES / "model_garbled.txt", 3)
    write_table(tmp_path / "t.txt", ["a", "b"], [[1, 2]])
    with pytest.raises(FitError):
        fitting.read_table(tmp_path / "t.txt", 3)
    (tmp_path / "head.txt").write_text("a b\n")
    with pytest.raises(FitError):
        fitting.read_table(tmp_path / "head.txt", 2)


def test_read_complex(tmp_path):
    write_table(tmp_path / "c.txt", ["f", "v", "v"], [[1e3, 1, -2], [1e4, 3, 4]])
    frequency, (value,) = fitting.read_complex(tmp_path / "c.txt", 1)
    assert value[0] == 1 - 2j and frequency[1] == 1e4
    write_table(tmp_path / "d.txt", ["f", "v", "v"], [[1e4, 1, 0], [1e3, 1, 0]])
    with pytest.raises(FitError):
        fitting.read_complex(tmp_path / "d.txt", 1)


def test_parse_device_and_numbers():
    text = "xcf in amp cap_cmim w=2.35u l=2.35u ; 8.5 fF\nxwirein in vss cparasitic c=20f\n"
    assert fitting.parse_device(text, "xcf") == {"w": "2.35u", "l": "2.35u"}
    assert fitting.spice_number(fitting.parse_device(text, "xwirein")["c"]) == pytest.approx(20e-15)
    assert fitting.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(FitError):
        fitting.parse_device(text, "xrise")
    with pytest.raises(FitError):
        fitting.spice_number("2.35uu")


# CROSSINGS

def test_crossing_both_edges():
    t = np.linspace(0, 10, 101)
    y = np.where(t < 5, t, 10 - t)
    assert fitting.crossing(t, y, 2.5) == pytest.approx(2.5)
    assert fitting.crossing(t, y, 2.5, rising=False) == pytest.approx(7.5)
    with pytest.raises(FitError):
        fitting.crossing(t, y, 2.5, after=6)
    with pytest.raises(FitError):
        fitting.crossing(t, y, 20)


# STRING

def string_table(rbottom, runit, rtop, rmux, vref=0.75, current=1e-9):
    total = rbottom + 16 * runit + rtop
    rows = []
    for code in range(16):
        step = rbottom + (code + 1) * runit
        base = vref * rbottom / total
        tap = vref * step / total
        zbb, zbt, ztt = (z[0] for z in fitting.ladder_impedances(rbottom, runit, rtop, rmux, [code + 1]))
        rows.append([code, base, tap, base + current * zbb, tap + current * zbt,
                     base + current * zbt, tap + current * ztt])
    return np.array(rows)


def test_fit_string_recovers_ladder():
    table = string_table(6.8e6, 22.8e3, 0.35e6, 40e3)
    fit = fitting.fit_string(table)
    assert fit["rbottom"] == pytest.approx(6.8e6, rel=0.01)
    assert fit["runit"] == pytest.approx(22.8e3, rel=0.01)
    assert fit["rmux"] == pytest.approx(40e3, rel=0.05)
    assert fit["taps"][9] - fit["vbase"] == pytest.approx(0.75 * 10 * 22.8e3 / (6.8e6 + 16 * 22.8e3 + 0.35e6))


def test_fit_string_rejects_bad_tables():
    table = string_table(6.8e6, 22.8e3, 0.35e6, 40e3)
    with pytest.raises(FitError):
        fitting.fit_string(table[:15])
    broken = table.copy()
    broken[:, 3] = broken[:, 1]
    with pytest.raises(FitError):
        fitting.fit_string(broken)


# DISCHARGE

def discharge_table(irest=7e-12, vslope=0.031, icap=520e-12, sharpness=7.5, vzero=-0.003, gate=4e-12):
    vthermal = fitting.BOLTZMANN_OVER_Q * 300.15
    v = np.linspace(-0.04, 0.16, 120)
    current = fitting.discharge_current(v - vzero, irest, vslope, vthermal, icap, sharpness)
    v = v[current < 0.995 * icap]
    current = current[current < 0.995 * icap]
    vin = 0.24
    probe = gate - current
    amp = vin + v
    out = 0.33 + 0.95 * amp
    return np.column_stack([probe, np.full_like(v, gate), np.full_like(v, vin), amp, out])


def test_fit_discharge_recovers_law():
    fit = fitting.fit_discharge(discharge_table(), 27, 1.2)
    assert fit["vslope"] == pytest.approx(0.031, rel=0.03)
    assert fit["icap"] == pytest.approx(520e-12, rel=0.05)
    assert fit["vzero"] == pytest.approx(-0.003, abs=0.001)
    assert fit["discharge_error"] < 0.02


def test_fit_discharge_slope_tracks_a_factor_of_two():
    slow = fitting.fit_discharge(discharge_table(vslope=0.031), 27, 1.2)
    fast = fitting.fit_discharge(discharge_table(vslope=0.062, icap=5e-9), 27, 1.2)
    assert fast["vslope"] / slow["vslope"] == pytest.approx(2, rel=0.05)


def test_fit_discharge_rejects_bad_sweeps():
    table = discharge_table()
    with pytest.raises(FitError):
        fitting.fit_discharge(table[:5], 27, 1.2)
    reversed_current = table.copy()
    reversed_current[:, 0] = table[::-1, 0]
    with pytest.raises(FitError):
        fitting.fit_discharge(reversed_current, 27, 1.2)


def test_follower_gain():
    assert fitting.follower_gain(discharge_table()) == pytest.approx(0.95, rel=1e-3)
    flat = discharge_table()
    flat[:, 4] = 0.5
    with pytest.raises(FitError):
        fitting.follower_gain(flat)


# LOOP GAIN

def tian_runs(gain, gate_admittance, source_impedance):
    """Both Tian runs of an amplifier of gain -A with output impedance Z driving
    a gate of admittance Yg, solved by hand."""
    a, y, z = gain, gate_admittance, source_impedance
    # voltage run: in - gate = 1, in = -A gate - Z Yg gate
    gate = -1 / (1 + a + z * y)
    voltage_run = (1 + gate, y * gate)
    # current run: gate = in, 1 A into in, in = -A in + Z (1 - Yg in)
    v_in = z / (1 + a + z * y)
    current_run = (v_in, y * v_in)
    return voltage_run, current_run


def test_tian_loop_known_answer():
    for gain in (1000.0, 50 - 300j):
        for y, z in ((1e-6j, 0.0), (0.0, 1e4), (0.0, 0.0)):
            voltage_run, current_run = tian_runs(np.array([gain]), y, z)
            assert fitting.tian_loop(voltage_run, current_run)[0] == pytest.approx(gain, rel=1e-9)


def test_loop_figures_single_pole():
    frequency = np.logspace(0, 8, 161)
    loop = 1000 / (1 + 1j * frequency / 100)
    gain, unity = fitting.loop_figures(frequency, loop)
    assert gain == pytest.approx(1000, rel=1e-3)
    assert unity == pytest.approx(1e5, rel=0.02)
    with pytest.raises(FitError):
        fitting.loop_figures(frequency, loop / 1e4)


def test_gate_capacitance():
    frequency = np.logspace(3, 7, 41)
    v_in = np.full_like(frequency, 0.2, dtype=complex)
    current = 2j * np.pi * frequency * 150e-15 * (v_in - 1)
    assert fitting.gate_capacitance(frequency, (v_in, current)) == pytest.approx(150e-15)
    with pytest.raises(FitError):
        fitting.gate_capacitance(frequency, (v_in, -current))


def test_fit_transconductance_meets_unity_and_scales():
    args = dict(gain=1800, cf=8.66e-15, cin=2.26e-12, camp=0.2e-12, gd=0.4e-9)
    gm = fitting.fit_transconductance(160e3, **args)
    assert abs(fitting.model_loop(160e3, gm, **args)) == pytest.approx(1, rel=1e-6)
    assert fitting.fit_transconductance(320e3, **args) / gm == pytest.approx(2, rel=0.1)


def test_gain_knee():
    assert fitting.gain_knee(1000, 500, 0.1) == pytest.approx(0.1)
    assert fitting.gain_knee(1000, 1200, 0.1) == 10.0
    with pytest.raises(FitError):
        fitting.gain_knee(1000, 500, 0)


# PASSIVES

def test_capacitance_sign():
    frequency = np.logspace(3, 7, 41)
    current = -2j * np.pi * frequency * 8.5e-15
    assert fitting.capacitance(frequency, current) == pytest.approx(8.5e-15)
    with pytest.raises(FitError):
        fitting.capacitance(frequency, -current)


def test_resistance_and_capacitance():
    frequency = np.logspace(3, 7, 41)
    voltage = 1 / (1 / 1.1e6 + 2j * np.pi * frequency * 2.2e-12)
    resistance, value = fitting.resistance_and_capacitance(frequency, voltage)
    assert resistance == pytest.approx(1.1e6, rel=1e-6)
    assert value == pytest.approx(2.2e-12, rel=1e-6)
    assert fitting.resistance(frequency, voltage) == pytest.approx(1.1e6, rel=1e-6)
    with pytest.raises(FitError):
        fitting.resistance(frequency, -voltage)


def test_attenuation():
    frequency = np.logspace(3, 7, 41)
    assert fitting.attenuation(frequency, np.full(41, 0.88 + 0.01j)) == pytest.approx(0.88, rel=1e-3)
    with pytest.raises(FitError):
        fitting.attenuation(frequency, np.full(41, 0.2))


# COMPARATOR

def test_fit_comparator_recovers_law():
    rest, overdrives = -0.0225, (1e-3, 4e-3)
    delays = [1e-6 * fitting.comparator_delay_law(rest, od, 1.7e-3) for od in overdrives]
    vlin, tcomp = fitting.fit_comparator(rest, overdrives, delays)
    assert vlin == pytest.approx(1.7e-3, rel=1e-4)
    assert tcomp == pytest.approx(1e-6, rel=1e-4)
    with pytest.raises(FitError):
        fitting.fit_comparator(rest, overdrives, delays[::-1])
    with pytest.raises(FitError):
        fitting.fit_comparator(-rest, overdrives, delays)


def test_step_delays():
    time = np.linspace(0, 60e-6, 6001)
    comp = np.where(((time > 6e-6) & (time < 25e-6)) | (time > 45.5e-6), 1.2, 0.0)
    delays = fitting.step_delays(time, comp, (5e-6, 45e-6), 0.6)
    assert delays[0] == pytest.approx(1e-6, abs=2e-8)
    assert delays[1] == pytest.approx(0.5e-6, abs=2e-8)


# BISECTION

def test_bisection_control_names_source():
    text = fitting.bisection_control("vinj", 5e-6, 0, 9000, 10, 25e-6, 0.6)
    assert "alter @vinj[pwl]" in text and "le 10" in text and "gt 0.6" in text
    assert ">" not in text and "<" not in text


def test_threshold_from_log_known():
    text = (CASES / "model_bisection.log").read_text()
    assert fitting.threshold_from_log(text, 1500, 6000, 0.6, 10) == pytest.approx(2948.0)


def test_threshold_from_log_failures():
    text = (CASES / "model_bisection.log").read_text()
    with pytest.raises(FitError):
        fitting.threshold_from_log(text.replace("bracket", "done"), 1500, 6000, 0.6, 10)
    with pytest.raises(FitError):
        fitting.threshold_from_log(text.replace("hit 6000 1 0", "hit 6000 0 0"), 1500, 6000, 0.6, 10)
    with pytest.raises(FitError):
        fitting.threshold_from_log(text.replace("hit 1500 0 0", "hit 1500 1 0"), 1500, 6000, 0.6, 10)
    with pytest.raises(FitError):
        fitting.threshold_from_log(text.replace("hit 3750 1 0", "hit 3750 1 1.2"), 1500, 6000, 0.6, 10)
    with pytest.raises(FitError):
        fitting.threshold_from_log(text, 1500, 6000, 0.6, 1)
    with pytest.raises(FitError):
        fitting.threshold_from_log(text.replace("bracket 2945.8", "bracket 2941.41"), 1500, 6000, 0.6, 10)


# COMPARISON

def test_error_pct_both_orders():
    assert fitting.error_pct(3300, 3000) == pytest.approx(10)
    assert fitting.error_pct(2700, 3000) == pytest.approx(10)
    assert fitting.error_pct(3000, 2700) == pytest.approx(100 / 9)
    with pytest.raises(FitError):
        fitting.error_pct(3000, 0)


def test_reversals():
    rising = np.arange(16) * 290.0 + 300
    assert fitting.reversals(rising) == 0
    swapped = rising.copy()
    swapped[[8, 9]] = swapped[[9, 8]]
    assert fitting.reversals(swapped) == 1
    flat = rising.copy()
    flat[15] = flat[14]
    assert fitting.reversals(flat) == 1
    first = rising.copy()
    first[0] = 5000
    assert fitting.reversals(first) == 1
    with pytest.raises(FitError):
        fitting.reversals(rising[:15])
    broken = rising.copy()
    broken[3] = np.nan
    with pytest.raises(FitError):
        fitting.reversals(broken)
