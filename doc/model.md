# Verilog-A model of the channel

`model/channel.va` (module `dipper_wake_channel`, ports `in comp vss`) states the channel from the detector input to `comp` as node equations. It is compiled by OpenVAF (`make model`, into `build/model/channel.osdi`) and uses only `ddt`, `exp`, `tanh` and smooth limits, with no events. The internal nodes `amp`, `out`, `inp`, `inn`, `base`, `tap` and `decision` carry the names of the circuit's nets. Every parameter is fitted at each corner from block simulations of the transistors in the same run of the `model` bench.

A linear model cannot hold the threshold within 10 % (design review, V3). The discharge is exponential in amp - in up to the chain's cap, and at the threshold it runs at several times its rest current, so a fit of one time constant reads the threshold 5 to 8 % off in either direction, and about 15 % apart at fast. The string's source resistance moves base by about 0.38 of the signal, and inn follows through the tap. The model therefore carries the discharge law, the string's source resistances and the taps as the transistor DAC gives them.

## Equations

Preamplifier, with x = v(amp) - Vrest:

- i(amp) = gm (v(in) - Vrest) + go x + Camp dv(amp)/dt, where go = (gm / A) (1 + x^2 / Vg^2)
- Cf from in to amp, Cin and a constant gate current Igate from in to vss
- the detector (2 pF) and the injection are on the bench, as on the transistor bench

With these, the charge transfer is A Cf / (A Cf + Cf + Cin + Cdet) and the rise is the first-order pole of the loop, tau = 1 / (2 pi fu) for the loop's unity-gain frequency fu.

Discharge, from amp to in, with v = v(amp) - v(in) - V0:

- u = I0 exp(v / Vs) (1 - exp(-v / UT)) / Icap
- Id = Icap u / (1 + |u|^p)^(1/p)

The knee is exponential with slope Vs, and the chain caps the current at Icap with sharpness p. V0 is the amp - in at which the path carries no current.

Follower, coupling and string:

- out is driven to Vout + af x through Rf
- Cc from out to inp, Cp from inp to vss, Rb from inp to base
- Cref from inn to vss, Rb' from inn to tap
- the string is a ladder from vss: Rbottom to base, 16 units Ru up to the top step, Rtop to vref, and the tap reaches step code + 1 through Rmux. base and tap are driven to Vbase and Vtap(code) through the ladder's 2 x 2 source resistance matrix, so a current into base also moves the tap.

Comparator:

- tcomp dv(decision)/dt + v(decision) = tanh((v(inp) - v(inn) - Voff) / Vlin)
- comp = vdd / 2 (1 + tanh(v(decision) / 10 mV)), so comp crosses vdd / 2 when decision crosses zero

## Fits

The bench (`model/bench.py`, command bench `model`) runs three block decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and fits with NumPy and SciPy (`model/fitting.py`).

| parameters | block simulation | fit |
|---|---|---|
| Vtap(0..15), Vbase | `model/string.sp`: DC sweep of the code on the DAC schematic, vref 0.75 V through 1 kohm | the operating points at each code |
| Rbottom, Ru, Rtop, Rmux | the same sweep on two more copies, 1 nA into base and 1 nA into tap | least squares of the ladder to the three source resistances at all 16 codes, held within 5 % |
| I0, Vs, Icap, p, V0, Igate | `model/preamp.sp`: the loop bench's arrangement (Tian's probe at the input gate, closed at DC), DC sweep of a current out of in from -20 pA to 1 nA | Id = i(vprobe) - iprobe against amp - in, up to where the incremental resistance past its lowest rises above 4 Gohm (the cap); log error held within 5 % |
| A, gm | the same circuit, Tian's two AC runs at rest | A is the loop gain at 1 Hz; gm puts the model's loop gain through one at the transistors' fu |
| Vg | Tian's runs again with 100 pA out of in | A at that swing; the gain is kept flat when it does not fall |
| Cf, Camp | copies of `xcf` and `xrise` of `spice/csa.sp`, AC | capacitance at the corner, plus the wire loads of csa.sp on amp and in |
| Cin | Tian's voltage run | gate current over gate voltage at 100 kHz |
| af, Vout, Rf | the DC sweep and an AC current into out | slope of out against amp over 150 mV, the resistance at 1 kHz |
| Cc, Cp, Rb, Cref, Rb' | `model/comparator.sp`: coupling cell loaded by a comparator and the core's wiring on inp and inn (5 and 6 fF, from its extraction at typ), base and tap held at their code-9 levels, AC currents into inp and inn and an AC drive of out | resistance at 1 kHz, capacitance at 100 kHz, share of out at inp at 10 MHz |
| Voff | DC sweep of inp - inn around the code-9 tap | trip where comp crosses vdd / 2 |
| Vlin, tcomp | transient: from the code-9 rest level, steps to 1 mV and 4 mV over the trip | the first-order law's two delays, solved for both |

The taps come from the DAC schematic (`spice/dac.sp`, renamed `dac_schematic` in the run) so that a wrong tap in the circuit reaches the model. The extraction of the drawn DAC is capacitance only and adds nothing at DC; at typ both gave the same code-9 threshold.

## Thresholds

The transistors' threshold is taken on the preamplifier and core wired as `benches/preamp_core.inc` (bias, csa, core with the bench current mirror, vref through 1 kohm, the 2 pF detector and 10 fF through 1 kohm), code 9, no mismatch, schematic preamplifier and bias, extracted core (capacitance only). One hit lands 5 us into a 25 us transient, and a hit is caught when comp rises through vdd / 2. The charge is bisected from 1500 to 6000 e down to a bracket of 10 e or less, and the figure is the bracket's middle. The deck (`model/hit.sp`) takes `leak`, a DC current out of in (0 by default, `model/bench.py --leak`). The model's threshold is bisected the same way on the same detector and injection, from 0 to 9000 e, at every code.

| corner | transistors (e) | model (e) | threshold_error_pct | reversals | run |
|---|---|---|---|---|---|
| typ | 2990 | 2958 | 1.08 | 0 | `signoff sim signoff/dipper_wake.toml model --corner typ --out build/work/model_typ` |
| slow | 2884 | 2808 | 2.64 | 0 | `... --corner slow --out build/work/model_slow` |
| fast | 3473 | 3625 | 4.39 | 0 | `... --corner fast --out build/work/model_fast` |

These runs were made on commit 6b3a793. A run takes about 2 minutes at typ, most of it the transistor bisection, which runs beside the block decks.

The fold line's filter then went from 4 to 6 Mohm. The `signoff run` of `.ci/run` on commit f8268a2 gave:

| corner | transistors (e) | model (e) | threshold_error_pct | reversals |
|---|---|---|---|---|
| typ | 2999 | 2958 | 1.37 | 0 |
| slow | 2884 | 2808 | 2.64 | 0 |
| fast | 3500 | 3634 | 3.85 | 0 |

The fitted figures below are from 6b3a793 and were not retabled on the 6 Mohm line.

Fitted figures from the runs on 6b3a793:

| figure | typ | slow | fast |
|---|---|---|---|
| loop gain at 1 Hz (dB) | 65.1 | 62.8 | 65.0 |
| unity-gain frequency (kHz) | 159 | 167 | 137 |
| charge transfer | 0.873 | 0.852 | 0.860 |
| Cf (fF) | 8.66 | 9.49 | 7.83 |
| discharge slope Vs (mV) | 31.3 | 28.3 | 37.8 |
| discharge cap Icap (pA) | 522 | 488 | 654 |
| discharge law, worst log error (%) | 0.8 | 1.6 | 3.2 |
| Rb (Mohm), Rb (Cc + Cp) (us) | 1.14, 2.54 | 1.52, 3.68 | 0.78, 1.57 |
| share of out at inp | 0.887 | 0.894 | 0.878 |
| string at base, at the tap, mutual (Mohm), code 9 | 0.640, 0.479, 0.434 | 0.851, 0.645, 0.577 | 0.436, 0.320, 0.295 |
| tap 9 above base (mV) | 22.84 | 22.82 | 22.88 |
| comparator delay at 1 mV and 4 mV (us) | 1.00, 0.66 | 0.70, 0.46 | 1.24, 0.85 |

At every corner the loop gain at 1 Hz with 100 pA out of in came out higher than at rest (85 dB at typ), so the fit keeps the gain flat (Vg = 10 V) and the model does not show the transfer falling with swing. The fast discharge law is the worst fit, 3.2 % in log current. The ladder holds the string's three source resistances within 5 % at every code, but its split between Rbottom and the sections above base is weakly set by them (Rbottom comes out at 10.3, 38.7 and 4.7 Mohm at typ, slow and fast), so only the source resistances, not the ladder's parts, should be read from it.

## Comparison at three codes

`make model-compare` runs `model/compare.toml` (bench `model_compare`, `model/bench.py --compare 3,9,15`) at slow and fast. It fits the model as above and bisects both the model and the transistors from 0 to 9000 e at codes 3, 9 and 15, with the transistor code lines in place of `benches/code.inc`. The view is the same as above.

It was run on commit 411da60, with the 6 Mohm fold line (`make model-compare`, one corner at a time):

| corner | code | transistors (e) | model (e) | error (%) |
|---|---|---|---|---|
| slow | 3 | 1156 | 1138 | 1.52 |
| slow | 9 | 2887 | 2808 | 2.74 |
| slow | 15 | 4584 | 4434 | 3.26 |
| fast | 3 | 1472 | 1525 | 3.58 |
| fast | 9 | 3494 | 3634 | 4.03 |
| fast | 15 | 5383 | 5682 | 5.55 |

The model reads low at slow and high at fast, and the error grows with the code, so most of it scales with the charge, as a charge gain or a discharge rate would. The code-9 transistor thresholds differ from the `model` runs by a few electrons because the bisection starts from 0 to 9000 e here.

## Planted fault

`tests/faults/dac_tap_swap.patch` swaps the string lines of the two bit-0 switch pairs into `level0_4` in `spice/dac.sp`, so code 8 selects step 10 and code 9 selects step 9. Its `[[fault]]` entry expects `model_monotonic` to fail. On a scratch copy of the project with the patch applied, `signoff sim signoff/dipper_wake.toml model --corner typ` gave `model.reversals` = 1 (code 8 at 2975 e, code 9 at 2667 e) and `model.threshold_error_pct` = 10.8, because the transistor reference uses the extracted DAC, which the patch does not reach.
