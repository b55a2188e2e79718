# S-curves at code 9

The `scurve` bench builds the channel's S-curve at code 9 from the Verilog-A model and the `.noise` figure, and fits an error function to it. The model is deterministic, so the only spread in the curve is the Gaussian charge that the bench adds to each hit. The fit must therefore return the model's bisected threshold as its 50 % point and the noise charge as its sigma, and the two project rows hold both within three errors of the fit.

## Bench

`model/scurve.py` runs as the command bench `scurve` on the same cells as `model` (bias, csa, coupling, dac, comparator), once per corner. At each corner it:

- fits the model's parameters and bisects its code-9 threshold with the functions of `model/bench.py` (`fit_and_compare` with code 9 alone, 0 to 9000 e to a bracket of 10 e);
- runs the noise deck beside the fits, `benches/preamp_core.inc` with `benches/noise_body.sp` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, which is the `noise` bench's deck and gives `enc_e`;
- injects hits on the model at 13 charges around the threshold, with noise added to each hit;
- fits the error function to the counts, writes `scurve.csv` (`charge_e,trials,detected`, one row per charge) and prints the figures.

| item | setting |
|---|---|
| charges | model threshold + enc_e x (-3, -2.5 ... 3), rounded to whole electrons |
| trials | 200 per charge, 2600 per corner |
| hit | 5 us into a 25 us transient with a 10 ns edge, detector and injection of `model/model_hit.sp`, as in the bisection |
| detected | comp rises through vdd / 2 at any time in the transient |
| noise draw | NumPy `default_rng` seeded with 20261223 and `SIGNOFF_SEED` (0 when empty) |
| ngspice runs | one per charge, its 200 trials in one control loop, two runs at a time |

The model carries a hit in its discharge and coupling for tens of microseconds, so trials are never strung together in one transient. Each trial is its own `tran` from the operating point, and its log line records comp before the hit, which must be low.

## Noise source

trnoise cannot be seeded, and the model is silent in transient. We therefore add a Gaussian charge of rms enc_e to each hit's charge, drawn by NumPy. The noise bench states its figure as a charge at the input (rms of inp - inn from 100 Hz to 100 MHz over the transient signal per electron of a 1500 e hit), so adding it to the injected charge keeps the same reference and needs no assumption about how the comparator filters the noise spectrum. The normal draws are taken before enc_e is known and then scaled by it.

Note that the same draw is used at every corner. Because the model is deterministic, the three corners then repeat one experiment on a scaled grid of charges and give nearly the same pulls. The rows check the chain from model and `.noise` to the fit at each corner, and the fit's statistics are checked by the tests below. Like the noise row, the curve's width is an estimate from `.noise`, not a transient noise simulation of the transistors.

## Fit

The fit is a maximum-likelihood fit of P(q) = Phi((q - T) / sigma) to the binomial counts. It runs in a scaled charge with the slope 1 / sigma free in sign, so that a falling curve is caught as a negative slope. The errors of T and sigma come from the inverse of the expected Fisher information at the fit.

A curve is rejected with an exception when it has fewer than 3 charges, is flat (never or always detected), has fewer than two charges between none and all detected (a step, where sigma is not set), has charges that do not rise, counts that are not whole or a detected count outside 0 to trials, or a 50 % point outside its charges. The same checks apply to `scurve.csv` read back with `read_curve`.

`tests/test_scurve.py` fits synthetic binomial curves with fixed seeds. At sigma 150 and 300 e over 8 seeds each, threshold and sigma are recovered within 3 errors. Over 200 seeds at 250 e the pulls have a mean within 0.25 and a spread of 0.8 to 1.25, so the stated errors are right to about 25 %. The trial control loop is run in ngspice on a step comparator, and every reader (the csv, the trial log and the noise log) has tests for missing and garbled input.

## Rows

| row | figure | limit |
|---|---|---|
| scurve_threshold | scurve.threshold_pull = (threshold_e - model_threshold_e) / threshold_error_e | -3 to 3 |
| scurve_noise | scurve.sigma_pull = (sigma_e - noise_enc_e) / sigma_error_e | -3 to 3 |

The bisection's bracket leaves the model threshold up to 5 e off, which the threshold error does not include. That is 0.4 to 0.6 of an error at these corners.

## Results

The runs were `signoff sim signoff/dipper_wake.toml scurve --corner C --out build/scurve_work/C` for typ, slow and fast, one after another, on commit c4a2f58 with this bench added. The view is the schematic preamplifier and bias with the core's leaves extracted (capacitance only). The thresholds come from the Verilog-A model and the noise charge from `.noise`, an estimate.

| corner | model threshold (e) | noise_enc_e (e) | threshold_e (e) | sigma_e (e) | threshold_pull | sigma_pull |
|---|---|---|---|---|---|---|
| typ | 2957.5 | 263.5 | 2969.3 +/- 9.7 | 257.5 +/- 8.8 | 1.21 | -0.68 |
| slow | 2808.1 | 218.0 | 2811.5 +/- 8.0 | 213.3 +/- 7.3 | 0.42 | -0.63 |
| fast | 3634.3 | 371.5 | 3649.9 +/- 13.7 | 362.4 +/- 12.5 | 1.14 | -0.74 |

Both rows are met at every corner. The model thresholds and noise charges agree with the `model` and `noise` rows of the CI run. A corner took 42 to 44 s of wall time and 65 to 70 CPU-seconds, with the signoff extraction of the three leaves included: about 12 s for the fits with the noise run beside them for about 20 s, then about 20 s for the 13 trial runs, two at a time.
