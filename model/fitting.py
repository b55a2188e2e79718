import math
import re

import numpy as np
from scipy.optimize import brentq, least_squares

ELECTRON = 1.602e-19
BOLTZMANN_OVER_Q = 8.617333e-5


class FitError(Exception):
    pass


# READERS

def read_table(path, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: garbled line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[1] != columns:
        raise FitError(f"{path}: expected {columns} columns, found {data.shape[1] if data.ndim == 2 else 0}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: value not finite")
    return data


def read_complex(path, vectors):
    """Frequency and complex vectors of an AC wrdata file."""
    data = read_table(path, 1 + 2 * vectors)
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies not rising")
    values = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]
    return frequency, values


def parse_device(netlist_text, name):
    """Parameters of one device line of a SPICE netlist, as strings."""
    for line in netlist_text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == name.lower():
            return dict(word.lower().split("=", 1) for word in words if "=" in word)
    raise FitError(f"device {name} not found")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise FitError(f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1}
    return float(match.group(1)) * scale[match.group(2)]


# CROSSINGS

def crossing(x, y, level, rising=True, after=None):
    """First x where y crosses level in the given direction, by interpolation."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    start = 0 if after is None else int(np.searchsorted(x, after))
    below = y[start:-1] < level if rising else y[start:-1] > level
    beyond = y[start + 1:] >= level if rising else y[start + 1:] <= level
    hits = np.nonzero(below & beyond)[0]
    if len(hits) == 0:
        raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    k = start + hits[0]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


# STRING

def ladder_impedances(rbottom, runit, rtop, rmux, steps):
    """Source resistance at base, mutual and at the tap for taps `steps` units above base."""
    steps = np.asarray(steps, float)
    total = rbottom + 16 * runit + rtop
    step = rbottom + steps * runit
    base = rbottom * (total - rbottom) / total
    mutual = rbottom * (total - step) / total
    tap = step * (total - step) / total + rmux
    return np.full_like(steps, base), mutual, tap


def fit_string(table, test_current=1e-9):
    """Taps and the string's ladder from the three DAC copies at every code."""
    if table.shape != (16, 7):
        raise FitError(f"string table has shape {table.shape}, expected 16 codes")
    code, base, tap, base_at_base, tap_at_base, base_at_tap, tap_at_tap = table.T
    if not np.allclose(code, np.arange(16)):
        raise FitError("string table does not hold codes 0 to 15")
    zbb = (base_at_base - base) / test_current
    zbt = (tap_at_base - tap) / test_current
    ztt = (tap_at_tap - tap) / test_current
    if np.any(zbb <= 0) or np.any(zbt <= 0) or np.any(ztt <= 0):
        raise FitError("string source resistance not positive")
    steps = code + 1

    def residual(logs):
        rbottom, runit, rtop, rmux = np.exp(logs)
        bb, bt, tt = ladder_impedances(rbottom, runit, rtop, rmux, steps)
        return np.concatenate([bb / zbb - 1, bt / zbt - 1, tt / ztt - 1])

    unit = np.median(np.diff(tap))
    if unit <= 0:
        unit = abs(unit) + 1e-6
    guess = np.log([zbb.mean() * 1.1, 2e4, 3e5, 3e4])
    result = least_squares(residual, guess)
    rbottom, runit, rtop, rmux = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > 0.05:
        raise FitError(f"string ladder fits the source resistance only to {100 * worst:.1f} %")
    return {
        "taps": tap.copy(),
        "vbase": float(np.mean(base)),
        "rbottom": rbottom,
        "runit": runit,
        "rtop": rtop,
        "rmux": rmux,
        "zbb": float(zbb[9]),
        "zbt": float(zbt[9]),
        "ztt": float(ztt[9]),
        "ladder_error": worst,
    }


# DISCHARGE

def discharge_current(v, irest, vslope, vthermal, icap, sharpness):
    u = irest * np.exp(v / vslope) * (1 - np.exp(-v / vthermal)) / icap
    return icap * u / (1 + np.abs(u) ** sharpness) ** (1 / sharpness)


def fit_discharge(table, temperature, vdd, headroom=0.15, knee=4e9):
    """Discharge law from the DC sweep of the current out of in.

    The discharge carries the probe current and the input gate's own current,
    which vprobe measures. The sweep is cut where the chain caps the current
    (the incremental resistance, past its lowest, rises above `knee`) or amp
    nears its rail."""
    if table.ndim != 2 or table.shape[1] != 5 or len(table) < 10:
        raise FitError("discharge table too short")
    probe, gate, vin, amp, out = table.T
    current = gate - probe
    v = amp - vin
    current, order = np.unique(current, return_index=True)
    v, amp = v[order], amp[order]
    keep = (amp < vdd - headroom) & (v > -0.05)
    resistance = np.diff(v) / np.diff(current)
    steepest = int(np.argmin(resistance))
    beyond = np.nonzero(resistance[steepest:] > knee)[0]
    if len(beyond):
        keep[steepest + beyond[0] + 1:] = False
    v, current = v[keep], current[keep]
    if len(v) < 10 or np.any(np.diff(v) <= 0):
        raise FitError("discharge current does not rise with amp - in")
    vthermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    positive = current > 0.5e-12
    if positive.sum() < 5:
        raise FitError("too few discharge points above 0.5 pA")

    def residual(values):
        irest, vslope, icap, sharpness = np.exp(values[:4])
        model = discharge_current(v - values[4], irest, vslope, vthermal, icap, sharpness)
        error = np.empty_like(v)
        error[positive] = np.log(np.maximum(model[positive], 1e-18) / current[positive])
        error[~positive] = (model[~positive] - current[~positive]) / 1e-12
        return error

    top = current.max()
    slope = np.polyfit(v[positive], np.log(current[positive]), 1)[0]
    vslope = 1 / max(slope, 2.0)
    irest = current[positive][0] / np.exp(v[positive][0] / vslope)
    guess = np.append(np.log([irest, vslope, 1.2 * top, 4]), 0.0)
    lower = np.append(np.log([1e-16, 5e-3, top, 0.5]), -0.05)
    upper = np.append(np.log([1e-9, 0.5, 3 * top, 30]), 0.05)
    result = least_squares(residual, np.clip(guess, lower + 1e-9, upper - 1e-9), bounds=(lower, upper))
    irest, vslope, icap, sharpness = np.exp(result.x[:4])
    worst = float(np.max(np.abs(result.fun[positive])))
    if worst > 0.05:
        raise FitError(f"discharge law fits only to {100 * worst:.0f} %")
    return {"irest": irest, "vslope": vslope, "vthermal": vthermal, "icap": icap,
            "sharpness": sharpness, "vzero": float(result.x[4]), "discharge_error": worst,
            "vmax": float(v.max()), "imax": float(top)}


def follower_gain(table, swing=0.15):
    """Slope of out against amp over the first `swing` above rest."""
    probe, gate, vin, amp, out = table.T
    rest = np.argmin(np.abs(probe))
    near = (amp >= amp[rest]) & (amp <= amp[rest] + swing)
    if near.sum() < 3:
        raise FitError("too few follower points")
    slope = np.polyfit(amp[near], out[near], 1)[0]
    if not 0.3 < slope < 1.2:
        raise FitError(f"follower gain {slope:.3f} out of range")
    return float(slope)


# LOOP GAIN

def tian_loop(voltage_run, current_run):
    """Loop gain from Tian's two runs: (v(in), i(vprobe)) with the voltage and
    with the current probe excited."""
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def loop_figures(frequency, loop):
    gain = np.abs(loop)
    if gain[0] <= 1:
        raise FitError("loop gain under one at the lowest frequency")
    f_unity = math.exp(crossing(np.log(frequency), -np.log(gain), 0.0, rising=True))
    return float(gain[0]), f_unity


def gate_capacitance(frequency, voltage_run, at=1e5):
    v_in, current = voltage_run
    admittance = current / (v_in - 1)
    k = int(np.argmin(np.abs(frequency - at)))
    capacitance = admittance[k].imag / (2 * np.pi * frequency[k])
    if capacitance <= 0:
        raise FitError("gate capacitance not positive")
    return float(capacitance)


def model_loop(frequency, gm, gain, cf, cin, camp, gd):
    """Loop gain of the model's preamplifier broken at the transconductor."""
    s = 2j * np.pi * np.asarray(frequency, float)
    feedback = s * cf + gd
    load = feedback * s * cin / (feedback + s * cin)
    divider = feedback / (feedback + s * cin)
    return gm * divider / (gm / gain + s * camp + load)


def fit_transconductance(f_unity, gain, cf, cin, camp, gd):
    """gm that puts the model's unity-gain frequency where the loop bench finds it."""
    def excess(log_gm):
        return math.log(abs(model_loop(f_unity, math.exp(log_gm), gain, cf, cin, camp, gd)))
    try:
        return math.exp(brentq(excess, math.log(1e-9), math.log(1e-1)))
    except ValueError as error:
        raise FitError("no transconductance meets the unity-gain frequency") from error


def gain_knee(gain_rest, gain_swing, swing):
    """Swing at which the model's gain, A0 / (1 + (x / vgain)^2), halves."""
    if swing <= 0:
        raise FitError("swing point not above rest")
    if gain_swing >= gain_rest:
        return 10.0
    return float(swing / math.sqrt(gain_rest / gain_swing - 1))


# PASSIVES

def capacitance(frequency, current, at=1e6):
    """Capacitor driven by a 1 V AC source; the source current flows into +."""
    k = int(np.argmin(np.abs(frequency - at)))
    value = -current[k].imag / (2 * np.pi * frequency[k])
    if value <= 0:
        raise FitError("capacitance not positive")
    return float(value)


def resistance(frequency, voltage, at=1e3):
    """A node driven by 1 A AC: its resistance to AC ground."""
    k = int(np.argmin(np.abs(frequency - at)))
    value = 1 / (1 / voltage[k]).real
    if value <= 0:
        raise FitError("node resistance not positive")
    return float(value)


def resistance_and_capacitance(frequency, voltage, low=1e3, mid=1e5):
    """A node driven by 1 A AC: its resistance to AC ground and its capacitance."""
    admittance = 1 / voltage
    k_low = int(np.argmin(np.abs(frequency - low)))
    k_mid = int(np.argmin(np.abs(frequency - mid)))
    resistance = 1 / admittance[k_low].real
    value = admittance[k_mid].imag / (2 * np.pi * frequency[k_mid])
    if resistance <= 0 or value <= 0:
        raise FitError("node resistance or capacitance not positive")
    return float(resistance), float(value)


def attenuation(frequency, voltage, at=1e7):
    k = int(np.argmin(np.abs(frequency - at)))
    value = abs(voltage[k])
    if not 0.5 < value <= 1:
        raise FitError(f"coupling attenuation {value:.3f} out of range")
    return float(value)


# COMPARATOR

def comparator_delay_law(rest, overdrive, vlin):
    """Delay in units of tcomp for a step from rest to overdrive over the trip."""
    start = math.tanh(rest / vlin)
    final = math.tanh(overdrive / vlin)
    return math.log((final - start) / final)


def fit_comparator(rest, overdrives, delays):
    """vlin and tcomp of the first-order comparator from two step delays."""
    (low, high), (delay_low, delay_high) = overdrives, delays
    if not (0 < low < high) or rest >= 0:
        raise FitError("comparator steps must rise from under the trip to two overdrives")
    if delay_low <= delay_high or delay_high <= 0:
        raise FitError("smaller overdrive must give the longer delay")
    ratio = delay_low / delay_high

    def excess(log_vlin):
        vlin = math.exp(log_vlin)
        return comparator_delay_law(rest, low, vlin) / comparator_delay_law(rest, high, vlin) - ratio
    try:
        vlin = math.exp(brentq(excess, math.log(1e-5), math.log(1.0)))
    except ValueError as error:
        raise FitError(f"delay ratio {ratio:.2f} out of the first-order law's reach") from error
    tcomp = delay_high / comparator_delay_law(rest, high, vlin)
    return vlin, tcomp


def step_delays(time, comp, steps, half):
    return [crossing(time, comp, half, rising=True, after=start) - start for start in steps]


# BISECTION

def bisection_control(source, hit, low, high, resolution, stop, half, edge=10e-9, step=20e-9, lead=None):
    """ngspice control lines that bisect the charge of one hit on `source`.
    With lead = (time, volts), a step of its own goes before the hit, and comp
    is judged from the hit on."""
    volts = ELECTRON / 1e-14
    if lead is None:
        charge = f"-electrons * {volts}"
        points = f"0 0 {hit} 0 {hit + edge} $&volts"
        decide = f"let before = v(comp)[0]\n  let caught = vecmax(v(comp)) gt {half}"
    else:
        at, first = lead
        charge = f"{first} - electrons * {volts}"
        points = f"0 0 {at} 0 {at + edge} {first} {hit} {first} {hit + edge} $&volts"
        decide = (f"meas tran before find v(comp) at={hit}\n"
                  f"  meas tran after max v(comp) from={hit} to={stop}\n"
                  f"  let caught = after gt {half}")
    return f"""let low = {low}
let high = {high}
let electrons = high
let pass = 0
while pass lt 40
  let volts = {charge}
  alter @{source}[pwl] = [ {points} ]
  tran {step} {stop}
  {decide}
  echo "hit $&electrons $&caught $&before"
  if pass = 0
    if caught = 0
      break
    end
    let electrons = low
  else
    if pass = 1
      if caught = 1
        break
      end
    end
    if pass gt 1
      if caught
        let high = electrons
      else
        let low = electrons
      end
    end
    if high - low le {resolution}
      break
    end
    let electrons = (low + high) / 2
  end
  let pass = pass + 1
  destroy all
end
echo "bracket $&low $&high"
"""


def threshold_from_log(text, low, high, half, resolution):
    """Threshold from the bisection's log: first hit at `high` caught, second at
    `low` missed, and a final bracket no wider than `resolution`."""
    hits = [(float(a), float(b), float(c)) for a, b, c in re.findall(
        r"^hit (\S+) (\S+) (\S+)$", text, flags=re.M)]
    brackets = re.findall(r"^bracket (\S+) (\S+)$", text, flags=re.M)
    if len(hits) < 3 or len(brackets) != 1:
        raise FitError("bisection did not finish")
    for electrons, caught, before in hits:
        if before > half:
            raise FitError(f"comp high before the hit of {electrons:.0f} e")
    if not (hits[0][0] == high and hits[0][1] == 1):
        raise FitError(f"a hit of {high} e is not caught")
    if not (hits[1][0] == low and hits[1][1] == 0):
        raise FitError(f"a hit of {low} e is caught")
    bottom, top = (float(value) for value in brackets[0])
    caught = [electrons for electrons, flag, _ in hits if flag == 1]
    missed = [electrons for electrons, flag, _ in hits if flag == 0]
    if min(caught) != top or max(missed) != bottom or top - bottom > resolution:
        raise FitError("bisection bracket inconsistent with its hits")
    return (bottom + top) / 2


# COMPARISON

def error_pct(model, transistor):
    if transistor <= 0 or model <= 0:
        raise FitError("threshold not positive")
    return 100 * abs(model - transistor) / transistor


def reversals(thresholds):
    values = np.asarray(thresholds, float)
    if len(values) != 16 or not np.all(np.isfinite(values)):
        raise FitError("need 16 finite thresholds")
    return int(np.sum(np.diff(values) <= 0))
