# Mixed sequencer in the hit trains

The hit trains (`hits`, `quiet`) and the hit-free run of `wake` simulate the sequencer mixed. The cells with a pin on an analog net stay kit transistor cells, and every other cell runs event-driven in Icarus on the kit's Verilog cell models, through ngspice's `d_cosim`. `supply` and the flag from sleep in `wake` keep the whole sequencer as transistors at every corner, so the wake-up, the logic current and one hit through the transistor comparator-to-capture path are still simulated at transistor level everywhere.

`scripts/wake_seq_netlist.py` writes both views from the same Yosys JSON (`make seq`): `build/wake_seq/wake_seq.sp` with the 47 cells as transistors, and `build/wake_seq/wake_seq_mixed.sp` with the Verilog of the event side in `wake_seq_events.v`, compiled to `wake_seq_events.vvp`. `spice/dipper_wake.sp` picks the view with the global parameter `sequencer_mixed` (0 in `benches/channel.inc`, 1 in `hits.sp` and `quiet.sp`, and set to 1 with `alterparam` before the hit-free run of `wake.sp`). The clock and comp step marks are placed only when the sequencer is all transistors, because no transistor cell is then clocked.

## The split

| view | cells |
|---|---|
| transistors | the inverters on `rst`, `pre` and `pd`, and the `a21oi` on `pd` (4 cells, 20 MOS) |
| event side | the other 43 cells, the two clock gates and the capture flop among them |

| net | crosses | value | reason |
|---|---|---|---|
| `clk`, `comp`, `pd`'s inverse, `sequence_run` | into the event side | `adc_bridge` at vddd / 2, 1 ps, loaded by the Liberty pin capacitance of the cells it reaches (9.9, 4.2, 10.2 and 2.3 fF) | The kit's Verilog flops have no clock-to-Q delay and rely on negative hold times, which is safe only while a clock crosses at half the supply or above. |
| `ready`, `n28`, the flop outputs before the `rst` and `pre` inverters, `hit` | out of the event side | `dac_bridge` from 0 to vddd with the full-swing edge of the driving cell (typical Liberty, sharpest input, at the load it drives), 24 to 73 ps | The transistor cells see a kit cell's edge. |
| `armed` | probe | `dac_bridge`, no load | The trains check that the blanking ends. |

A co-simulation that does not load fails the run (a missing `.vvp` stops signoff, and a garbled one stops ngspice with mismatched port counts). A sequencer that loads but stops would pass `quiet` on zero flags, so both trains check with `benches/flags.py` that `rst` falls on clock edge 13, `pre` on edge 17 and `armed` rises on edge 31, and fail otherwise.

## Run time

A 60 us piece of the hits deck at typ, the two views run at once on 8 otherwise quiet cores (`signoff sim` at typ, schematic preamplifier and bias with the extracted leaves):

| view | time points | iterations | run time |
|---|---|---|---|
| transistors, with clock marks | 21327 | 67609 | 296 s |
| mixed, without clock marks | 8448 | 19952 | 20 s |

The whole trains then took 59 to 87 s each and `wake` 361 to 378 s at typ, slow and fast, with two or three runs at once (`signoff sim signoff/dipper_wake.toml hits quiet wake`). The same trains with the sequencer as transistors took 40 to 45 minutes each in the CI run of 50cedcc.

## Mixed against transistors

`make mixed-compare` runs `hits` and `quiet` at typ both ways (configuration `mixed/dipper_wake.toml`, about 45 CPU-minutes for the two transistor trains) and compares the runs with `scripts/compare_trains.py`. The run was made on the work tree just before commit 3899e59, with the same netlists as that commit:

| train | flags, clock cycle | inp - inn gap, whole run | inp - inn gap from the fall of pre | overdrive |
|---|---|---|---|---|
| hits | 43 68 93 118 143 168 194 219 both ways | 1.21 mV at 0.61 us | 0.140 mV at 119.11 us | 14.174 mV mixed, 14.116 mV transistors |
| quiet | none both ways | 1.21 mV at 0.61 us | 0.013 mV | |

The flags come on the same clock cycles, and `rst`, `pre` and `armed` change on the same edges. inp - inn agrees within 0.03 mV from the end of precharge to the first hit and over the whole quiet train, but not within 0.1 mV everywhere. Two places miss:

- During precharge (0.48 to 17.5 us) comp's high level after the release of pd is 5.5 mV lower with the transistor sequencer, and inp - inn differs by up to 1.2 mV while the precharge holds it.
- In the 2 us after each comparator decision, comp's slow falling edge comes 4 to 6 ns earlier with the transistor sequencer, and the comparator's kick leaves inp - inn up to 0.14 mV apart while the input is 20 mV under the threshold.

Three further splits were run at typ against the same transistor trains, with no gain (`doc/design_failures.md`), so the agreement stays on `signoff/pending` as `mixed_agreement`.

## CI budget

The budget is about 200 CPU-minutes in all with no run over 15 minutes, which fits 30 minutes on 8 cores. The CI run of cc9a30b on a clean clone took 20 min 13 s and 110.6 CPU-minutes on 8 cores. The run times below are each run's wall time in that run, single-threaded, with up to eight runs at once.

| bench | runs | CPU-minutes | longest run |
|---|---|---|---|
| wake (flag from sleep as transistors, hit-free run mixed) | 3 | 20.5 | 7.1 min |
| supply (sequencer as transistors) | 3 | 17.4 | 6.0 min |
| hits, quiet (mixed) | 6 | 7.1 | 80 s |
| offset | 90 | 32.5 | 70 s |
| core_hits, core_quiet | 6 | 7.8 | 88 s |
| every other bench of `spec` | 15 | 4.9 | 56 s |

The offset bench now ends its transient 5 us after the charge, which cut about 15 % with every sample's figures unchanged to the printed digit. A coarse sweep refined near the trip cost more than it saved, because the fine sweep needs an operating point of its own, and the KLU solver broke four samples at slow. In two samples (typ 4 and fast 5) inp - inn drifts by 0.4 to 0.5 mV before the charge with the default solver and not with KLU or another pivot threshold, so those two figures carry a solver error of up to 20 e (2881.65 e at typ 4 against 2901.26 e).
