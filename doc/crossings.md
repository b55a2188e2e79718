# Crossings of the ranges

The CI corners pair fast process with fast passives, high supply and 70 C, and slow process with slow passives, low supply and 0 C. The crossings below break those pairings. Each block's shortest bench was run once at each crossing with `make crossings` (configuration `crossings/dipper_wake.toml`, which shares the benches of `benches/benches.toml`), plus the `noise` bench by `signoff sim` on the same configuration. The runs were made on 2026-12-23 at commit c24e5db, with the preamplifier and bias as schematic and coupling, DAC and comparator as their extraction.

| crossing | process | supply | temp | res, cap |
|---|---|---|---|---|
| fast_low | ff | 1.08 V | 70 C | bcs |
| slow | ss | 1.08 V | 0 C | wcs (the CI corner itself) |
| slow_bcs | ss | 1.08 V | 0 C | bcs |
| fast_wcs | ff | 1.32 V | 70 C | wcs |

## Results

| bench, figure | fast_low | slow | slow_bcs | fast_wcs | row |
|---|---|---|---|---|---|
| loop, pm_deg | 91.5 | 102.6 | 98.4 | 97.4 | 55 min |
| loop_reset, pm_deg | 72.3 | 64.3 | 71.2 | 74.7 | 55 min |
| csa_train, headroom_v | 0.220 | 0.097 | 0.079 | 0.472 | 0.05 min |
| csa_train, uv_per_e at out | 14.34 | 11.76 | 15.00 | 9.81 | |
| csa_train, rise_us | 1.40 | 1.73 | 1.23 | 2.84 | |
| noise, enc_e (an estimate from .noise) | 387 | 196 | 270 | 326 | 500 max |
| noise, uv_per_e at inp | 7.61 | 7.44 | 8.50 | **5.19** | 6 min |
| core_hits, flagged | 8 | 8 | 8 | 8 | 8 min |
| core_hits, overdrive_mv | 14.89 | 9.38 | 16.76 | **4.74** | 5 min |
| supply_step, pulses | 0 | 0 | 0 | 0 | 0 max |
| supply_step, charge_e_per_mv | 179 | 149 | 157 | 114 | |
| comparator_offset, offset_mv (no mismatch) | -0.29 | -0.28 | -0.28 | -0.29 | |
| coupling_tau, tau_us | 3.24 | 7.39 | 3.77 | 6.32 | |
| dac_steps, dnl_lsb (no mismatch) | 0.0007 | 0.0001 | 0.0001 | 0.0005 | 0.5 max |
| dac_steps, step_mv | 2.288 | 2.282 | 2.287 | 2.281 | |

## Misses

Fast process with slow passives misses two project rows. The fold current of the preamplifier is set by rhigh degeneration, so the high sheet of wcs cuts the fold and output-branch currents while the larger MIM values (Cf, the shaping capacitor) slow the rise further. The rise grows to 2.84 us against a coupling time constant of 6.3 us, the gain at the preamplifier falls to 9.8 uV/e, and the signal at inp to 5.19 uV/e (row `signal_per_electron`, 6 min). Every 6000 e hit is still flagged, but the peak of inp - inn at the decision is 4.74 mV (row `hit_overdrive`, 5 min). Both stay on `signoff/pending` as crossing misses until the fold current is made independent of the sheet.

The whole-channel benches (hits, quiet, wake, supply) were not run at the crossings.
