# Detector leakage

The specification's detector is a plain 2 pF capacitor on `in`, so the channel has no leakage row. A real PIN diode leaks, and that DC current out of `in` has to come from `amp` through the discharge path (the PMOS knee in series with the bounded NMOS chain). As the leakage grows, `amp` climbs until the chain's cap is reached, and the room left for a hit shrinks. Beyond the edge no hit reaches the threshold, and at 1 and 2 nA inp - inn stays about 22 mV under it at every corner. The outputs give no sign of it.

The figures below are the tolerance that the datasheet is to state. A leakage-tolerant discharge is not part of the present design.

## Search

`make leakage` runs the command bench `leakage` of `leakage/dipper_wake.toml` through `signoff sim`, one worker and one run folder a corner (`LEAKAGE_JOBS`, default 4). It is not part of CI. At each corner `scripts/leakage.py` bisects the DC current out of `in` between 0 and 2 nA to 10 pA or better (8 steps after the two end points) and keeps the largest current that passes.

| item | setting |
|---|---|
| circuit | preamplifier, bias and core at code 9 (`benches/preamp_core.inc`) |
| leakage | a DC current source from `in` to vss on the detector model (`leak` of `benches/core_train.inc`, 0 in every other bench) |
| catch | the `core_hits` train: 8 charges of 6000 e 25.125 us apart, each window must hold a comp pulse |
| reject | the `core_quiet` train: 8 charges of 1500 e, no comp pulse at all |
| pass | 8 of 8 caught and 0 pulses on the quiet train; the quiet train runs only when the catch passes |
| corners | typ, slow and fast as in CI, and slow_hot (ss, 1.08 V, 70 C, wcs passives) |

Each step writes its decks, logs and waveforms under `build/leakage/spec/leakage/CORNER/stepNN/`, and `leakage.csv` beside them lists every step. A corner takes 13 to 16 train runs. Most runs take 70 to 90 s, and typ, slow and fast took 17 to 24 minutes each. At slow_hot the two runs without leakage take about 8 minutes each, so that corner took 36 minutes and sets the time of the whole target, over the 20 minutes aimed at. We have not looked into why those two runs are slow.

## Results

The runs were made on 2026-12-24 on the circuit of commit 4ddf23b, with the preamplifier and bias as schematic and the core's leaves (coupling, dac, comparator) from their extraction, capacitance only.

- typ, slow and fast: `make leakage LEAKAGE_JOBS=2`, two workers because the machine was shared. slow_hot timed out in that run at the bench's first limit of 30 minutes.
- slow_hot: `signoff sim leakage/dipper_wake.toml leakage --corner slow_hot --out build/leakage_slow_hot`, after the limit was raised to 60 minutes.

| corner | largest passing | first failing | hits caught at the first failing step | overdrive at the largest passing |
|---|---|---|---|---|
| typ (tt, 1.2 V, 27 C) | 508 pA | 516 pA | 7 of 8 | 6.2 mV |
| slow (ss, 1.08 V, 0 C) | 461 pA | 469 pA | 6 of 8 | 4.3 mV |
| fast (ff, 1.32 V, 70 C) | 641 pA | 648 pA | 7 of 8 | 7.8 mV |
| slow_hot (ss, 1.08 V, 70 C) | 477 pA | 484 pA | 7 of 8 | 3.4 mV |

The edge is sharp. At typ every hit is caught with 14.4 mV of overdrive at no leakage and 6.2 mV at 508 pA, and at 562 pA no hit comes within 21 mV of the threshold. No quiet train gave a comp pulse below the edge, so the catch sets the tolerance at every corner. The overdrive is the smallest peak of inp - inn over the threshold before comp rises, as in the `hit_overdrive` row, and falls below that row's 5 mV within about 10 pA of the edge at slow and slow_hot.

## Threshold against leakage

The `leakage_threshold` bench of the same configuration (also run by `make leakage`) takes the code-9 single-hit threshold at each leakage with the transistor reference deck of the model bench (`model/bench.py --leak-sweep`). One hit lands 5 us into a 25 us transient and its charge is bisected from 1500 to 9000 e to a bracket of 7.3 e. The view is the same: schematic preamplifier and bias, extracted core.

Run with `signoff sim leakage/dipper_wake.toml leakage_threshold --corner typ,slow,fast,slow_hot -j 1` on 2026-12-24 at commit 63b87ea (the circuit of 4ddf23b, so the same as the search above).

| corner | 0 pA | 100 pA | 200 pA | 300 pA | 400 pA |
|---|---|---|---|---|---|
| typ | 2998 e | 3196 e | 3327 e | 3379 e | 3283 e |
| slow | 2888 e | 3100 e | 3240 e | 3269 e | 3137 e |
| fast | 3496 e | 3679 e | 3825 e | 3921 e | 3921 e |
| slow_hot | 3122 e | 3327 e | 3445 e | 3511 e | 3445 e |

The threshold rises by about 200 e for the first 100 pA and by 380 to 430 e up to 300 pA, and at every corner but fast it falls back at 400 pA. The rise fits the discharge law of the model (a leakage lifts amp - in along the exponential knee, so a hit starts where the discharge is steeper), and the fall fits the chain's cap, where the discharge stops growing with amp. Neither reading was probed beyond these thresholds. At 500 pA and above the channel lies within 10 to 140 pA of its catch edge, so no threshold is given there.
