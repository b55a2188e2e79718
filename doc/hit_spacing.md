# Hit spacing

A 6000 e hit holds comp high for 2.3 to 4.1 us, and its discharge leaves inp - inn below its rest for tens of microseconds. The discharge knee's slow tail is differentiated by the 4 us coupling into an undershoot, so a second hit sees a higher threshold until the tail has gone. We state both effects here. The circuit is unchanged for them.

## Benches

`hit_spacing` is a command bench on the preamplifier and core (`model/spacing.py`, cells as for `model`). At each corner it runs, three ngspice processes at a time:

- two 6000 e hits at a spacing bisected from 1 to 10 us to 0.1 us, which gives the shortest spacing with two comp pulses (`resolved_us`) and the width of a lone comp pulse (`pulse_us`);
- the code-9 threshold of a single hit, and of a hit that follows a 6000 e hit by 12, 25 and 50 us, each bisected from 2000 to 6500 e to a bracket of 20 e, with the same deck as the model bench's single hit;
- the model's parameters at the corner, fitted by `model/bench.py`, and the model's threshold of the following hit at 5 to 100 us, which it compares with the three transistor points.

It writes `spacing.csv` (spacing, model and transistor thresholds) for the datasheet's curve. Two project rows hold the results: `double_hit` (6 us at most, the spacing that the review found resolved at every corner) and `spacing_model` (the model within 10 % of the transistors at 12, 25 and 50 us). `tests/test_spacing.py` runs both bisections in ngspice on a toy channel with known answers (a 2 us high-pass into an ideal comparator) and feeds the log reader garbled and missing logs.

The sequencer adds its own dead time. The capture flop is re-armed only after comp has been sampled low twice, so a second comp edge is kept only once the capture has cleared and two clock edges have seen comp low. `tests/logic/wake_seq_rearm_tb.sv` sweeps two comp pulses of 4 us, from power-down each time, over gaps from 10 us down in 0.1 us steps and over ten clock phases, and runs in `make logic`. It prints `rearm_us`, the shortest gap from the fall of the first pulse for which every longer gap at every phase gives two flags, and `rearm_errors`, which the `logic_rearm` row holds at zero.

## Results

The figures come from the CI run (`.ci/run` on a clean clone of 4736f6e), with the preamplifier and bias as schematic and the core extracted (capacitance only). The thresholds are at code 9, bisected to 20 e, and come from the transistors unless marked as model.

| corner | resolved at comp | comp pulse | single hit | after 12 us | after 25 us | after 50 us | model, worst error |
|---|---|---|---|---|---|---|---|
| typ | 3.74 us | 3.22 us | 2993 e | 3995 e | 3327 e | 3063 e | 0.7 % |
| slow | 4.52 us | 4.07 us | 2888 e | 3661 e | 3415 e | 3063 e | 2.5 % |
| fast | 2.97 us | 2.34 us | 3485 e | 4329 e | 3591 e | 3503 e | 5.5 % |

A hit 12 us after a 6000 e hit needs 770 to 1000 e more than a single hit, 25 us after it 105 to 530 e more, and 50 us after it up to 176 e more. The slow corner recovers last because its coupling time constant is longest.

The model's threshold of the following hit, in electrons:

| spacing | 5 us | 7 us | 10 us | 12 us | 15 us | 20 us | 25 us | 35 us | 50 us | 70 us | 100 us | single |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3637 | 4247 | 4158 | 3980 | 3739 | 3472 | 3307 | 3142 | 3041 | 2990 | 2964 | 2949 |
| slow | 2000 | 3142 | 3688 | 3751 | 3701 | 3523 | 3358 | 3142 | 2990 | 2901 | 2837 | 2799 |
| fast | 5668 | 5427 | 4704 | 4399 | 4120 | 3891 | 3790 | 3688 | 3637 | 3625 | 3625 | 3625 |

The single-hit column is the model bench's own bisection to 10 e.

At 5 us the second hit still rides on the first one's pulse. At slow the first hit's inp - inn has not yet fallen back, so the threshold is lower than a single hit's, and at fast the undershoot has already set in. Between 7 and 12 us the undershoot is deepest at every corner.

At `hit`, the re-arm takes 4.0 us after comp falls for any comp pulse of 2 us or more (5.0 and 5.5 us for pulses of 1 and 0.5 us, where the clear of the capture sets it). Two 6000 e hits are therefore both flagged when they are at least the comp pulse plus 4.0 us apart, which is 7.2, 8.1 and 6.3 us at typ, slow and fast. Hits closer than that give one flag, and hits closer than the comparator's own spacing give one comp pulse.

## Open

The threshold of hits 2 to 8 of the CI trains (25.125 us apart) is about 330, 530 and 105 e above the single-hit threshold that the model and the S-curves state. A discharge with a defined return, so that hits 12 us apart see the single-hit threshold within 10 %, is the next change to the preamplifier.
