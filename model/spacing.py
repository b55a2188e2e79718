import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import bench
import fitting
from fitting import ELECTRON, FitError

FIRST = 6000                    # the hit that goes before, e
HIT = 5e-6                      # first hit
SETTLE = 20e-6                  # run after the second hit
LOW, HIGH, RESOLUTION = 2000, 6500, 20
TRANSISTOR_SPACINGS = (12e-6, 25e-6, 50e-6)
MODEL_SPACINGS = (5e-6, 7e-6, 10e-6, 12e-6, 15e-6, 20e-6, 25e-6, 35e-6, 50e-6, 70e-6, 100e-6)
PAIR_LOW, PAIR_HIGH, PAIR_RESOLUTION = 1e-6, 10e-6, 0.1e-6
EDGE = 10e-9
STEP = 20e-9
WORKERS = 3


def label(spacing):
    return f"{spacing * 1e6:g}us"


# CONTROL BLOCKS
# Both bisections print lines in the form that fitting.threshold_from_log
# reads, so a run that stops early or brackets badly fails the same way as
# the single-hit bench.

def follow_control(spacing, half, low=LOW, high=HIGH, resolution=RESOLUTION):
    """Bisect the charge of a hit that follows a FIRST e hit by `spacing`."""
    second = HIT + spacing
    return fitting.bisection_control("vinj", second, low, high, resolution, second + SETTLE, half, EDGE, STEP,
                                     lead=(HIT, -FIRST * ELECTRON / 1e-14))


def pair_control(half, low=PAIR_LOW, high=PAIR_HIGH, resolution=PAIR_RESOLUTION):
    """Bisect the spacing of two FIRST e hits at which comp gives two pulses.
    A pass prints "pair SPACING PULSES RISE FALL" with the times at which the
    first pulse starts and ends, 0 where it never does."""
    volts = -FIRST * ELECTRON / 1e-14
    return f"""let low = {low}
let high = {high}
let spacing = high
let pass = 0
while pass lt 40
  let second = {HIT} + spacing
  let stop = second + {SETTLE}
  let end1 = second + {EDGE}
  let both = 2 * {volts}
  alter @vinj[pwl] = [ 0 0 {HIT} 0 {HIT + EDGE} {volts} $&second {volts} $&end1 $&both ]
  tran {STEP} $&stop
  let above = v(comp) gt {half}
  let points = length(above)
  let rises = 0
  let rise = 0
  let fall = 0
  let k = 1
  while k lt points
    if above[k] gt above[k - 1]
      let rises = rises + 1
      if rise = 0
        let rise = time[k]
      end
    end
    if above[k] lt above[k - 1]
      if fall = 0
        let fall = time[k]
      end
    end
    let k = k + 1
  end
  echo "pair $&spacing $&rises $&rise $&fall"
  if pass gt 1
    if rises ge 2
      let high = spacing
    else
      let low = spacing
    end
  end
  if pass = 0
    if rises lt 2
      break
    end
    let spacing = low
  end
  if pass = 1
    if rises ge 2
      break
    end
  end
  if pass ge 1
    if high - low le {resolution}
      break
    end
    let spacing = (low + high) / 2
  end
  let pass = pass + 1
  destroy all
end
echo "bracket $&low $&high"
"""


def resolved_from_log(text, low=PAIR_LOW, high=PAIR_HIGH, resolution=PAIR_RESOLUTION):
    """Shortest spacing with two comp pulses, and the width of a lone comp
    pulse, from the pair bisection's log."""
    number = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
    passes = [tuple(float(value) for value in match) for match in re.findall(
        rf"^pair {number} {number} {number} {number}$", text, flags=re.M)]
    brackets = re.findall(r"^bracket (\S+) (\S+)$", text, flags=re.M)
    if len(passes) < 3 or len(brackets) != 1:
        raise FitError("spacing bisection did not finish")
    if not (np.isclose(passes[0][0], high) and passes[0][1] == 2):
        raise FitError(f"hits {high * 1e6:g} us apart do not give two comp pulses")
    if not (np.isclose(passes[1][0], low) and passes[1][1] == 1):
        raise FitError(f"hits {low * 1e6:g} us apart do not give one comp pulse")
    if any(pulses > 2 or pulses < 1 for _, pulses, _, _ in passes):
        raise FitError("a pair of hits gave no pulse or more than two")
    bottom, top = (float(value) for value in brackets[0])
    resolved = [spacing for spacing, pulses, _, _ in passes if pulses == 2]
    merged = [spacing for spacing, pulses, _, _ in passes if pulses == 1]
    if not (np.isclose(min(resolved), top) and np.isclose(max(merged), bottom)) \
            or top - bottom > resolution * 1.001:
        raise FitError("spacing bracket inconsistent with its passes")
    _, _, rise, fall = passes[0]
    if not HIT < rise < fall < HIT + high:
        raise FitError("the first comp pulse does not start and end before the second hit")
    return top, fall - rise


# RUNS

def model_deck(parameters, control):
    return bench.fill("model_hit.sp", {"OSDI": bench.OSDI,
                                       "PARAMETERS": bench.model_parameters(parameters, 9),
                                       "HIT": HIT, "BISECTION": control})


def transistor_deck(folder, kit, control):
    return bench.fill("hit.sp", {**kit, "WIRING": bench.wiring(folder), "LEAK": 0.0, "HIT": HIT,
                                 "BISECTION": control})


def run_all(folder, decks):
    """Run named decks, WORKERS at a time, and return their logs."""
    def one(name):
        return name, bench.run(folder, name, decks[name])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, decks))


def main():
    env, folder, half, kit = bench.prepare()

    # TRANSISTORS
    # The long follow-up runs go first, so the model fits fill the gaps.
    single = fitting.bisection_control("vinj", HIT, LOW, HIGH, RESOLUTION, HIT + SETTLE, half)
    decks = {f"follow_{label(s)}": transistor_deck(folder, kit, follow_control(s, half))
             for s in sorted(TRANSISTOR_SPACINGS, reverse=True)}
    decks["pair"] = transistor_deck(folder, kit, pair_control(half))
    decks["single"] = transistor_deck(folder, kit, single)
    with ThreadPoolExecutor(max_workers=1) as fits:
        fitted = fits.submit(bench.fit_and_compare, folder, env, kit, half, [9])
        logs = run_all(folder, decks)
        model_single, parameters, _ = fitted.result()

    resolved, width = resolved_from_log(logs["pair"])
    figures = {"resolved_us": 1e6 * resolved, "pulse_us": 1e6 * width}
    transistor = {None: fitting.threshold_from_log(logs["single"], LOW, HIGH, half, RESOLUTION)}
    for spacing in TRANSISTOR_SPACINGS:
        transistor[spacing] = fitting.threshold_from_log(logs[f"follow_{label(spacing)}"],
                                                         LOW, HIGH, half, RESOLUTION)

    # MODEL
    model_decks = {f"model_{label(s)}": model_deck(parameters, follow_control(s, half, 0, HIGH))
                   for s in MODEL_SPACINGS}
    model_logs = run_all(folder, model_decks)
    model = {None: model_single[9]}
    for spacing in MODEL_SPACINGS:
        model[spacing] = fitting.threshold_from_log(model_logs[f"model_{label(spacing)}"],
                                                    0, HIGH, half, RESOLUTION)

    # FIGURES
    figures["threshold_single_e"] = transistor[None]
    figures["model_threshold_single_e"] = model[None]
    errors = []
    for spacing in TRANSISTOR_SPACINGS:
        name = label(spacing)
        figures[f"threshold_{name}_e"] = transistor[spacing]
        figures[f"added_{name}_e"] = transistor[spacing] - transistor[None]
        errors.append(fitting.error_pct(model[spacing], transistor[spacing]))
        figures[f"model_error_{name}_pct"] = errors[-1]
    figures["model_error_pct"] = max(errors)
    for spacing in MODEL_SPACINGS:
        figures[f"model_threshold_{label(spacing)}_e"] = model[spacing]

    with open(folder / "spacing.csv", "w") as table:
        table.write("spacing_us,model_e,transistor_e\n")
        for spacing in MODEL_SPACINGS:
            measured = transistor.get(spacing)
            table.write(f"{spacing * 1e6:g},{model[spacing]:.6g},"
                        f"{'' if measured is None else f'{measured:.6g}'}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"hit spacing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
