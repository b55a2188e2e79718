import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import fitting
from fitting import FitError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
OSDI = ROOT / "build" / "model" / "channel.osdi"

DETECTOR = 2e-12               # the loop bench's detector
SWING_CURRENT = 100e-12        # out of in, for the loop gain at a swing
OVERDRIVES = (1e-3, 4e-3)      # comparator steps over its trip
STEP_TIMES = (5.005e-6, 45.005e-6)
LOW, HIGH, RESOLUTION = 1500, 6000, 10
MODEL_LOW, MODEL_HIGH = 0, 9000   # wide enough for codes 0 and 15
HIT, STOP = 5e-6, 25e-6

KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


# RUNS

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError("not set: " + ", ".join(missing))
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def prepare():
    """Settings, run folder, comp's trip level and kit includes of a command
    bench, once the compiled model is known to be current."""
    env = environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.exists() or OSDI.stat().st_mtime < (MODEL / "channel.va").stat().st_mtime:
        raise FitError(f"{OSDI} missing or older than model/channel.va (make model)")
    write_spiceinit(folder)
    kit = {"HEADER": env["header"], "NETLIST": env["netlist"]}
    return env, folder, env["vdd"] / 2, kit


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{kit / name}'" for name in KIT_OSDI] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def fill(template, values):
    text = (MODEL / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise FitError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    return text


def start(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def finish(folder, name, process):
    status = process.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error|simulation interrupted|doAnalyses: ", text,
                                 flags=re.M | re.I):
        raise FitError(f"ngspice failed in {name} (see {folder / name}.log)")
    return text


def run(folder, name, text):
    return finish(folder, name, start(folder, name, text))


def dac_schematic(folder):
    text = (ROOT / "spice" / "dac.sp").read_text()
    renamed, count = re.subn(r"^\.subckt dac ", ".subckt dac_schematic ", text, flags=re.M)
    renamed, ends = re.subn(r"^\.ends dac\b", ".ends dac_schematic", renamed, flags=re.M)
    if count != 1 or ends != 1:
        raise FitError("spice/dac.sp: no single .subckt dac")
    path = folder / "dac_schematic.sp"
    path.write_text(renamed)
    return path


def code_lines(code):
    lines = [f"* CODE {code}", "vthr_high thr_high 0 {vddd}"]
    for bit in (3, 2, 1, 0):
        if code >> bit & 1:
            lines.append(f"rthr{bit} thr_high thr{bit} 10k")
        else:
            lines.append(f"rthr{bit} thr{bit} vss 10k")
    return lines


def wiring(folder, code=None):
    """The preamplifier-and-core wiring of benches/preamp_core.inc, with the
    cells left to the netlist and code.inc by full path. Another code
    replaces code.inc."""
    lines = []
    for line in (ROOT / "benches" / "preamp_core.inc").read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, flags=re.I)
        if match:
            target = match.group(1)
            if target.startswith("../spice/"):
                continue
            elif target == "code.inc" and code is not None:
                lines += code_lines(code)
                continue
            elif "/" not in target:
                line = f".include {ROOT / 'benches' / target}"
            else:
                raise FitError(f"preamp_core.inc: unexpected include {target}")
        lines.append(line)
    path = folder / ("preamp_core.inc" if code is None else f"preamp_core_code{code}.inc")
    path.write_text("\n".join(lines) + "\n")
    return path


# FITS

def fit_preamp(folder, env, csa):
    discharge = fitting.read_table(folder / "discharge.txt", 5)
    rest = fitting.read_table(folder / "rest.txt", 5)[0]
    swing = fitting.read_table(folder / "swing.txt", 5)[0]
    law = fitting.fit_discharge(discharge, env["temp"], env["vdd"])
    frequency, rest_v = fitting.read_complex(folder / "tian_rest_voltage.txt", 2)
    _, rest_i = fitting.read_complex(folder / "tian_rest_current.txt", 2)
    _, swing_v = fitting.read_complex(folder / "tian_swing_voltage.txt", 2)
    _, swing_i = fitting.read_complex(folder / "tian_swing_current.txt", 2)
    gain_rest, f_unity = fitting.loop_figures(frequency, fitting.tian_loop(rest_v, rest_i))
    gain_swing, _ = fitting.loop_figures(frequency, fitting.tian_loop(swing_v, swing_i))
    f_passive, (out_node, cf_current, camp_current) = fitting.read_complex(folder / "admittance.txt", 3)

    cf = fitting.capacitance(f_passive, cf_current)
    wire_in = fitting.spice_number(fitting.parse_device(csa, "xwirein")["c"])
    wire_amp = fitting.spice_number(fitting.parse_device(csa, "xwireamp")["c"])
    cin = fitting.gate_capacitance(frequency, rest_v) + wire_in
    camp = fitting.capacitance(f_passive, camp_current) + wire_amp
    rfollow = fitting.resistance(f_passive, out_node)

    igate = float(rest[1])
    v_rest = float(rest[3] - rest[2])
    law_args = [law[k] for k in ("irest", "vslope", "vthermal", "icap", "sharpness")]
    dv = 1e-4
    v_law = v_rest - law["vzero"]
    gd = float((fitting.discharge_current(v_law + dv, *law_args)
                - fitting.discharge_current(v_law - dv, *law_args)) / (2 * dv))
    gm = fitting.fit_transconductance(f_unity, gain_rest, cf, cin + DETECTOR, camp, gd)
    vgain = fitting.gain_knee(gain_rest, gain_swing, float(swing[3] - rest[3]))
    transfer = gain_rest * cf / (gain_rest * cf + cf + cin + DETECTOR)
    return {
        "cf": cf, "cin": cin, "camp": camp, "gm": gm, "gain": gain_rest, "vgain": vgain,
        "vrest": float(rest[2]), "igate": max(igate, 0.0),
        "irest": law["irest"], "vslope": law["vslope"], "vthermal": law["vthermal"],
        "icap": law["icap"], "sharpness": law["sharpness"], "vzero": law["vzero"],
        "follow": fitting.follower_gain(discharge), "rfollow": rfollow, "vout": float(rest[4]),
    }, {
        "gain_db": 20 * np.log10(gain_rest), "gain_swing_db": 20 * np.log10(gain_swing),
        "unity_khz": f_unity / 1e3, "rise_us": 1e6 / (2 * np.pi * f_unity),
        "transfer": transfer, "discharge_error_pct": 100 * law["discharge_error"],
        "gd_ns": gd * 1e9,
    }


def fit_core(folder, string):
    f, (signal, _) = fitting.read_complex(folder / "coupling_signal.txt", 2)
    _, (reference, _) = fitting.read_complex(folder / "coupling_reference.txt", 2)
    _, (attenuated, _) = fitting.read_complex(folder / "coupling_attenuation.txt", 2)
    rb, c_signal = fitting.resistance_and_capacitance(f, signal)
    rbref, c_reference = fitting.resistance_and_capacitance(f, reference)
    share = fitting.attenuation(f, attenuated)

    trip_table = fitting.read_table(folder / "trip.txt", 2)
    half = string["vdd"] / 2
    trip = fitting.crossing(trip_table[:, 0], trip_table[:, 1], half)
    delay = fitting.read_table(folder / "delay.txt", 3)
    delays = fitting.step_delays(delay[:, 0], delay[:, 2], STEP_TIMES, half)
    rest = string["vbase"] - string["taps"][9] - trip
    vlin, tcomp = fitting.fit_comparator(rest, OVERDRIVES, delays)
    return {
        "cc": share * c_signal, "cp": (1 - share) * c_signal, "rb": rb,
        "cref": c_reference, "rbref": rbref,
        "voff": trip, "vlin": vlin, "tcomp": tcomp,
    }, {
        "coupling_tau_us": 1e6 * rb * c_signal, "attenuation": share,
        "delay_small_us": 1e6 * delays[0], "delay_large_us": 1e6 * delays[1],
    }


# MODEL

def model_parameters(parameters, code):
    words = [f"{key}={value:.8g}" for key, value in parameters.items() if key != "taps"]
    words += [f"tap{k}={value:.8g}" for k, value in enumerate(parameters["taps"])]
    words.append(f"code={code}")
    return " ".join(words)


def model_threshold(folder, parameters, code, half):
    control = fitting.bisection_control("vinj", HIT, MODEL_LOW, MODEL_HIGH, RESOLUTION, STOP, half)
    text = fill("model_hit.sp", {"OSDI": OSDI, "PARAMETERS": model_parameters(parameters, code),
                                 "HIT": HIT, "BISECTION": control})
    log = run(folder, f"model_code{code}", text)
    return fitting.threshold_from_log(log, MODEL_LOW, MODEL_HIGH, half, RESOLUTION)


def transistor_deck(folder, kit, half, leak, code=None, low=LOW, high=HIGH):
    control = fitting.bisection_control("vinj", HIT, low, high, RESOLUTION, STOP, half)
    return fill("hit.sp", {**kit, "WIRING": wiring(folder, code), "LEAK": leak, "HIT": HIT,
                           "BISECTION": control})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--leak", type=float, default=0.0, help="DC current out of in (A)")
    parser.add_argument("--compare", help="comma list of codes to compare with the transistors")
    parser.add_argument("--leak-sweep", help="comma list of leakages in pA for the transistor threshold alone")
    arguments = parser.parse_args()

    env, folder, half, kit = prepare()
    if arguments.compare:
        compare(folder, env, kit, half, arguments, [int(code) for code in arguments.compare.split(",")])
        return
    if arguments.leak_sweep:
        leak_sweep(folder, kit, half, [float(value) for value in arguments.leak_sweep.split(",")])
        return

    # TRANSISTOR THRESHOLD
    reference = start(folder, "hit", transistor_deck(folder, kit, half, arguments.leak))
    try:
        thresholds, parameters, figures = fit_and_compare(folder, env, kit, half, range(16))
        transistor = fitting.threshold_from_log(finish(folder, "hit", reference), LOW, HIGH, half,
                                                RESOLUTION)
    finally:
        if reference.poll() is None:
            reference.kill()
            reference.wait()
    report(thresholds, transistor, parameters, figures)


def transistor_thresholds(folder, half, decks, low, high):
    """Bisected transistor thresholds of several decks, two runs at a time."""
    thresholds = {}
    pending = list(decks)
    running = {}
    try:
        while pending or running:
            while pending and len(running) < 2:
                name = pending.pop(0)
                running[name] = start(folder, name, decks[name])
            name = next(iter(running))
            log = finish(folder, name, running.pop(name))
            thresholds[name] = fitting.threshold_from_log(log, low, high, half, RESOLUTION)
    finally:
        for process in running.values():
            process.kill()
            process.wait()
    return thresholds


def compare(folder, env, kit, half, arguments, codes):
    """Model and transistors at a few codes."""
    thresholds, parameters, _ = fit_and_compare(folder, env, kit, half, codes)
    decks = {f"hit_code{code}": transistor_deck(folder, kit, half, arguments.leak, code,
                                                MODEL_LOW, MODEL_HIGH) for code in codes}
    transistor = transistor_thresholds(folder, half, decks, MODEL_LOW, MODEL_HIGH)
    for code in codes:
        measured = transistor[f"hit_code{code}"]
        print(f"transistor_code{code}_e = {measured:.6g}")
        print(f"model_code{code}_e = {thresholds[code]:.6g}")
        print(f"error_code{code}_pct = {fitting.error_pct(thresholds[code], measured):.6g}")


def leak_sweep(folder, kit, half, leaks):
    """Transistor threshold at code 9 against detector leakage (pA)."""
    decks = {f"hit_leak{leak:g}pa": transistor_deck(folder, kit, half, leak * 1e-12, None, LOW, MODEL_HIGH)
             for leak in leaks}
    thresholds = transistor_thresholds(folder, half, decks, LOW, MODEL_HIGH)
    for leak in leaks:
        print(f"threshold_leak{leak:g}pa_e = {thresholds[f'hit_leak{leak:g}pa']:.6g}")


def fit_and_compare(folder, env, kit, half, codes):
    # BLOCKS
    csa = (ROOT / "spice" / "csa.sp").read_text()
    feedback = fitting.parse_device(csa, "xcf")
    rise = fitting.parse_device(csa, "xrise")
    run(folder, "string", fill("string.sp", {**kit, "DAC_SCHEMATIC": dac_schematic(folder)}))
    string = fitting.fit_string(fitting.read_table(folder / "string.txt", 7))
    string["vdd"] = env["vdd"]
    run(folder, "preamp", fill("preamp.sp", {**kit, "CF_W": feedback["w"], "CF_L": feedback["l"],
                                             "CAMP_W": rise["w"], "CAMP_L": rise["l"],
                                             "LEAK": -SWING_CURRENT}))
    preamp, preamp_figures = fit_preamp(folder, env, csa)
    rest9 = string["vbase"] - string["taps"][9]
    run(folder, "comparator", fill("comparator.sp", {**kit, "BASE": string["vbase"],
                                                     "TAP": string["taps"][9], "REST": rest9,
                                                     "HALF": half, "OVERDRIVE1": OVERDRIVES[0],
                                                     "OVERDRIVE2": OVERDRIVES[1]}))
    core, core_figures = fit_core(folder, string)

    parameters = {**preamp, **core, "vdd": env["vdd"],
                  **{k: string[k] for k in ("rbottom", "runit", "rtop", "rmux", "vbase", "taps")}}

    # MODEL THRESHOLDS
    thresholds = {code: model_threshold(folder, parameters, code, half) for code in codes}
    figures = dict(preamp_figures)
    figures.update(core_figures)
    figures["tap9_mv"] = 1e3 * (string["taps"][9] - string["vbase"])
    figures["string_base_mohm"] = string["zbb"] / 1e6
    figures["string_tap_mohm"] = string["ztt"] / 1e6
    figures["string_mutual_mohm"] = string["zbt"] / 1e6
    return thresholds, parameters, figures


def report(thresholds, transistor, parameters, fitted):
    figures = {
        "threshold_error_pct": fitting.error_pct(thresholds[9], transistor),
        "transistor_threshold_e": transistor,
        "model_threshold_e": thresholds[9],
        "reversals": fitting.reversals([thresholds[k] for k in range(16)]),
    }
    for code, value in thresholds.items():
        figures[f"model_threshold_code{code}_e"] = value
    figures.update(fitted)
    for key, value in parameters.items():
        if key != "taps":
            figures[f"fit_{key}"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
