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

## Supplies apart

vdda and vddd are pins of their own, each specified from 1.08 to 1.32 V. The CI corners tie them together, so three crossings set them apart (configuration `crossings/dipper_wake.toml`):

| crossing | process | vdda | vddd | temp | res, cap |
|---|---|---|---|---|---|
| slow_logic_high | ss | 1.08 V | 1.32 V | 0 C | wcs |
| fast_analog_high | ff | 1.32 V | 1.08 V | 70 C | bcs |
| fast_logic_high | ff | 1.08 V | 1.32 V | 70 C | bcs |

The whole-channel benches ran there with `signoff sim crossings/dipper_wake.toml BENCH --corner ...` on the work tree after 87f61b8 with rst restored on the analog rail in the preamplifier and pre restored on vdda at the top level (below), the same runs that `make supplies` makes. `hits`, `quiet` and the hit-free run of `wake` run the sequencer mixed, and `supply`, the flag from sleep in `wake`, `wake_transistor` and `wake_short_sleep` run it as kit cells.

| bench, figure | slow_logic_high | fast_analog_high | fast_logic_high | row |
|---|---|---|---|---|
| hits, flagged | 8 | 8 | | 8 min |
| hits, overdrive_mv | 11.12 | 14.08 | | |
| quiet, flagged | 0 | 0 | | 0 max |
| wake, flag_us | 43.0 | 43.0 | | 50 max |
| wake, false_flags | 0 | 0 | | 0 max |
| wake, in_error_mv | 0.008 | 0.006 | | 0.5 max |
| wake, blank_error_mv | 0.351 | 0.632 | | 1 max |
| wake_transistor, blank_error_mv (both runs as kit cells) | 0.350 | | | 1 max |
| wake_short_sleep, blank_error_mv (second release after 5 us of power-down) | 0.264 | | | 1 max |
| supply, off_na (vdda in power-down) | | 60.3 | 5.8 | 100 max at fast |
| supply, off_logic_na (vddd in power-down) | | 329 | 513 | 1000 max |
| supply, vdda_ua active | | 7.32 | 6.34 | |
| supply, vddd_ua active | | 0.59 | 0.89 | |
| supply, active_ua | | 8.09 | 7.42 | 7 max at typ only |

At the fast corner with both supplies at 1.32 V the same bench gives 6.6 nA in power-down, 6.90 uA on vdda and 0.89 uA on vddd (CI run of f2f5399). Every row is met at every mix.

### Reset from the logic rail

With rst taken straight from the pin, the wake bench at fast_analog_high gave 1.19 mV of blank settling against the 1 mV row. rst high is then 1.08 V while its inverter on the analog rail gives rstb at 1.32 V, so the fold-line bypass and the reset switch, each with a dummy on the opposite phase, no longer cancel their channel charge. The fold line takes the residue and settles through its 18 kHz pole, which shows as a 2 mV excursion of inp a few microseconds after pre falls. The preamplifier now restores rst on the analog rail with a second inverter, so every switch and dummy swings vdda. Blank settling is 0.61 mV there, and the reset error on in fell from 0.052 to 0.005 mV.

### The stop at slow with vddd high

Before the current wake bench, the hit-free run followed a second release after 5 us of power-down in the same transient. With vdda at 1.08 V and vddd at 1.32 V at slow, that run stopped at 72.5 us with a time step too small at `vdda_gated`. We reproduced it on the tree of 85ecdc6 (`signoff sim signoff/dipper_wake.toml wake --corner slow --at vddd=1.32`). The stop comes 29 ns after clock edge 17 of the second release, where pre falls, like the overshoot stops of the kit's MOS model at logic edges in `doc/design_failures.md`. The same stimulus on the current tree (`wake_short_sleep`, sequencer as transistors, 156 us) runs to its end at slow_logic_high, with rst restored on the analog rail and with rst taken from the pin. It flags at 43.0 us with no false flag. Its blank settling after the second release, which starts from a warm channel, was 1.00 mV with rst restored against the 1 mV of the `blank_settling` row, 0.30 mV with rst from the pin, and 0.26 mV at slow with both supplies at 1.08 V: the preamplifier's switches then swung 1.08 V as at slow, while pre still reached the coupling switches at 1.32 V from the logic rail.

### Precharge from the logic rail

pre is now restored on vdda by two inverters at the top level (`spice/dipper_wake.sp`), between the sequencer and the core, so the coupling's NMOS switches swing the analog rail as their PMOS partners do. The second release gives 0.26 mV at slow_logic_high. The inverters sit on vdda, not on the gated rail: a first cut in the core on the gated rail let the switches open in power-down, which changed the settled sleep and raised blank settling at slow with both supplies at 1.08 V from 0.34 to 1.07 mV (`doc/design_failures.md`). The first inverter's PMOS is two 0.3/5 um devices in series, because its gate sees vddd, and adds 3.8 nA to the power-down current with vdda 0.24 V above vddd at ff, 70 C.

The split bench with the sequencer as transistors in both runs (`wake_transistor`) also ran to its end (flag at 43.0 us, blank settling 0.35 mV). Which change since 85ecdc6 removed the stop was not isolated.

### Supply relation

pd and thr come from the logic rail and drive PMOS gates on the analog rail. With vdda 0.24 V above vddd at ff, 70 C, the bias pd inverter and the first pre restore inverter raise the analog power-down current from 6.6 to 60.3 nA, and the DAC's select inverters add 0.42 uA of active current at code 9 (two high bits). With vddd above vdda the currents fall. Both mixes meet every row, with 40 nA to spare in power-down, so we state a supply relation and add no level shifter. The channel supports any vdda and vddd from 1.08 to 1.32 V. Where the power-down current matters, vddd should be at or above vdda, which keeps it near 6 nA at fast.
