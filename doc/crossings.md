# Crossings of the ranges

The CI corners pair fast process with fast passives, high supply and 70 C, and slow process with slow passives, low supply and 0 C. The crossings below break those pairings. Each block's shortest bench was run once at each crossing with `make crossings` (configuration `crossings/dipper_wake.toml`, which shares the benches of `benches/benches.toml`), the `noise` bench among them. The runs were made on 2026-12-24 at commit eafb351 (the 6 Mohm fold line and the clock-gated sequencer; the benches below do not include the sequencer), with the benches at code 9, with the preamplifier and bias as schematic and coupling, DAC and comparator as their extraction.

| crossing | process | supply | temp | res, cap |
|---|---|---|---|---|
| fast_low | ff | 1.08 V | 70 C | bcs |
| slow | ss | 1.08 V | 0 C | wcs (the CI corner itself) |
| slow_bcs | ss | 1.08 V | 0 C | bcs |
| fast_wcs | ff | 1.32 V | 70 C | wcs |

## Results

| bench, figure | fast_low | slow | slow_bcs | fast_wcs | row |
|---|---|---|---|---|---|
| loop, pm_deg | 93.3 | 98.5 | 99.1 | 93.9 | 55 min |
| loop_reset, pm_deg | 75.5 | 73.0 | 72.8 | 75.3 | 55 min |
| csa_train, headroom_v | 0.230 | 0.091 | 0.081 | 0.456 | 0.05 min |
| csa_train, uv_per_e at out | 14.38 | 12.77 | 14.92 | 12.62 | |
| csa_train, rise_us | 1.47 | 1.36 | 1.28 | 1.50 | |
| noise, enc_e (an estimate from .noise) | 375 | 218 | 266 | 288 | 500 max |
| noise, uv_per_e at inp | 6.69 | 7.92 | 7.63 | 7.42 | 6 min |
| core_hits, flagged (code 9) | 8 | 8 | 8 | 8 | 8 min |
| core_hits, overdrive_mv | 10.80 | 11.22 | 13.21 | 13.37 | 5 min |
| supply_step, pulses | 0 | 0 | 0 | 0 | 0 max |
| supply_step, charge_e_per_mv | 219 | 91 | 166 | 117 | |
| supply_step, peak_mv (code 7) | 14.42 | 7.24 | 12.59 | 8.41 | |
| comparator_offset, offset_mv (no mismatch) | -0.29 | -0.28 | -0.28 | -0.29 | |
| coupling_tau, tau_us | 2.60 | 5.89 | 3.02 | 5.04 | |
| dac_steps, dnl_lsb (no mismatch) | 0.0007 | 0.0001 | 0.0001 | 0.0005 | 0.5 max |
| dac_steps, step_mv | 2.288 | 2.282 | 2.287 | 2.281 | |

Every row is met at every crossing. The supply step at fast_low comes nearest to a comp pulse, with the largest peak (14.4 mV at code 7, no pulse) and 219 e per mV on the input, against 170 e per mV on the 4 Mohm line. The coupling time constant is budgeted at typical only and moves from 2.6 to 5.9 us with the passives, as it does at the CI corners.

An earlier run (commit c24e5db) missed two rows at fast process with wcs passives, 5.19 uV/e against 6 and 4.74 mV of overdrive against 5. The fold PMOS was in triode there (52 mV against a vdss of 192 mV), and the shorter degeneration of the fold source mended it (7.45 uV/e and 13.38 mV now) (`doc/design_review.rst`, D3).

The whole-channel benches (hits, quiet, wake, supply) were not run at the crossings.
