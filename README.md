# dipper-wake

dipper-wake is one hit-detection channel for a body-worn radiation dosimeter, built as a hard macro on IHP SG13G2 with sg13_lv devices. It takes the charge of a small silicon PIN diode, flags every hit above a programmable threshold of about 3000 electrons, runs from 1.08 to 1.32 V over 0 to 70 C untrimmed, and falls to leakage in power-down. A small sequencer brings it out of power-down in a counted sequence and turns every comparator edge into one flag on the 1 MHz clock.

The threshold is set by an AC-coupled differential comparator. Both comparator inputs sit on one rhigh divider from vref through matched resistors, the signal side on the base tap and the reference side on a tap selected by the 4-bit code, so the preamplifier's DC level and drift never reach the comparator and one threshold step is a ratio of vref.

The preamplifier's input NMOS has its source on vss, the detector's return, so a step of the analog supply does not reach the input loop. Cf, the discharge path and the reset switch hang on the amplifier's output node, and a PMOS follower in its own well drives the coupling capacitor. The fold current comes from an rhigh-degenerated PMOS whose gate line is filtered by rhigh into a capacitor on vdda.

```
              Cf, discharge, rst switch
              +------||------+
              |              |
 detector ---in---[csa]-----amp--PMOS follower--out---||Cc---inp----+
                                                          |         |
                                               base ------Rb        [comparator]--comp--[wake_seq]--hit
                                               tap  ------Rb'       |                     |    |
                                                          |         |                    rst  pre
                                                         inn--------+
                                                          |
                                                         Cc'--vss
 vref---[dac: rhigh string, base tap + 16 steps, 4-bit tap multiplexer]--base, tap
 ibias--[bias]--mirrors, cascode gates, header switch of the analog rail (pd)
```

## Results

All figures below come from the `signoff run` of `.ci/run` on a clean clone (commit cc9a30b, 8 cores). The core's leaves (coupling, dac, comparator) are simulated from their extracted layout (capacitance only), and the preamplifier, bias and the core's nets between the leaves are schematics with estimated wire loads. The model rows compare the Verilog-A model with the transistors of that view. The whole-channel benches (`hits`, `quiet`, `wake`, `supply`) run the complete top level. `supply` and the flag from sleep in `wake` run the synthesised sequencer as kit standard cells, and the hit trains and the hit-free run of `wake` run it mixed, with the four cells on `rst`, `pre` and `pd` as kit cells and the rest event-driven in Icarus (`doc/mixed_sequencer.md`). Every bench runs at code 9 except `supply_step` and `coupling_tau`, which run at code 7.

| row | figure | limit | typ | slow | fast | state |
|---|---|---|---|---|---|---|
| catch_typ, catch | hits.flagged | 8 of 8 | 8 | 8 | 8 | met |
| reject_typ, reject | quiet.flagged | 0 of 8 | 0 | 0 | 0 | met |
| wake_flag | wake.flag_us | 50 us max | 43.0 | 43.0 | 43.0 | met |
| wake_quiet | wake.false_flags | 0 | 0 | 0 | 0 | met |
| reset_settling | wake.in_error_mv | 0.5 mV max | 0.050 | 0.061 | 0.094 | met |
| blank_settling | wake.blank_error_mv | 1 mV max | 0.353 | 0.287 | 0.644 | met |
| catch_core | core_hits.flagged | 8 of 8 | 8 | 8 | 8 | met |
| reject_core | core_quiet.flags | 0 | 0 | 0 | 0 | met |
| comp_single | core_hits.flags | 8 max | 8 | 8 | 8 | met |
| hit_overdrive | core_hits.overdrive_mv, before comp rises | 5 mV min | 14.4 | 11.2 | 14.4 | met |
| threshold_sigma | offset.threshold_e, sigma of 30 | 300 e max | 72.3 | 69.8 | 85.4 | met |
| noise | noise.enc_e (an estimate from .noise) | 500 e max | 263 | 218 | 372 | met |
| noise_typ (stretch) | noise.enc_e | 350 e max | 263 | | | met |
| noise_mirror | noise_mirror.enc_e, bench current through a 1:4 mirror (an estimate from .noise) | 500 e max | 307 | 247 | 448 | met |
| signal_per_electron | noise.uv_per_e | 6 uV/e min | 7.82 | 7.92 | 6.91 | met |
| phase_margin | loop.pm_deg | 55 deg min | 96.2 | 98.5 | 93.4 | met |
| reset_phase_margin | loop_reset.pm_deg (rst high) | 55 deg min | 74.8 | 73.0 | 75.4 | met |
| supply_step | supply_step.pulses | 0 | 0 | 0 | 0 | met |
| preamp_headroom | csa_train.headroom_v | 0.05 V min | 0.259 | 0.091 | 0.443 | met |
| active_current | supply.active_ua (vdda, vddd, vref and the clock pin) | 7 uA max | 6.90 | | | met |
| active_current_stretch | supply.active_ua | 4 uA max | 6.90 | | | missed |
| powerdown_current | supply.off_na (vdda) | 100 nA max | | | 5.68 | met |
| powerdown_logic_current | supply.off_logic_na (vddd, clock running) | 1000 nA max | 69.1 | 22.2 | 513 | met |
| model_threshold | model.threshold_error_pct | 10 % max | 1.37 | 2.64 | 3.85 | met |
| model_monotonic | model.reversals over 16 codes | 0 | 0 | 0 | 0 | met |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0, 0 | | | met |
| offset_sigma (comparator) | comparator_offset.offset_mv, sigma of 30 | 0.6 mV max | 0.528 | 0.526 | 0.529 | met |
| dac_dnl (dac) | dac_steps.dnl_lsb, worst of 30 | 0.5 LSB max | 0.043 | 0.043 | 0.043 | met |
| coupling_tau (coupling) | coupling_tau.tau_us | 3 to 5 us at typ | 4.07 | | | met |
| flow_setup, flow_hold, flow_route | flow | 0 ns, 0 ns, 0 | | | | not built |

The rows marked with a cell run in that cell's own configuration of kind analog, on its extraction. Over the 30 mismatch samples the threshold at code 9 is 2733 to 3011 e at typ, 2706 to 2970 e at slow and 3095 to 3423 e at fast. A 10 mV step of vdda moves the comparator input by about 130 e per mV of step at typ (`supply_step.charge_e_per_mv`, 91 at slow and 210 at fast). The model's code-9 threshold is 2958, 2808 and 3634 e against the transistors' 2999, 2884 and 3500 e at typ, slow and fast (`doc/model.md`). The three planted faults are caught: the fold-filter return (`tests/faults/csa_filter_return.patch`, `supply_step`), the DAC tap swap (`tests/faults/dac_tap_swap.patch`, `model_monotonic`) and the layout's centroid gates (`tests/faults/layout_centroid_gates.patch`).

The whole CI run took 20 min 13 s on 8 cores and 110.6 CPU-minutes, as printed at the end of `.ci/run`, so two cores would take about an hour. At typ the mixed trains flag on the same clock cycles as the trains with the sequencer as transistors, but inp - inn differs by up to 0.14 mV after a comparator decision against the 0.1 mV aimed at, which stays on `signoff/pending` as `mixed_agreement`. The mixed hit trains took 66 to 80 s each, `wake` 6.7 to 7.1 minutes and `supply` 5.5 to 6.0 minutes a corner, and the 90 offset runs 32.5 CPU-minutes (`doc/mixed_sequencer.md`).

## Blocks

| block | file | ports |
|---|---|---|
| csa | spice/csa.sp | in out rst pd nbias pbias ncasc pcasc vdda vss |
| coupling | spice/coupling.sp | out base tap inp inn pre vdda vss |
| dac | spice/dac.sp | thr3 thr2 thr1 thr0 vref base tap pd vdda vss |
| comparator | spice/comparator.sp | inp inn comp pd nbias pbias vdda vss |
| bias | spice/bias.sp | ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss |
| core | spice/core.sp | out thr3 thr2 thr1 thr0 vref pre pd nbias pbias comp vdda vss |
| wake_seq | rtl/wake_seq.sv | clk pd comp hit rst pre (vddd vss in the synthesised netlists) |
| dipper_wake | spice/dipper_wake.sp | in vref ibias thr3 thr2 thr1 thr0 clk pd hit vdda vddd vss |

The analog blocks' `vdda` ports sit on `vdda_gated`, the rail behind the power-down header in `bias`. vref is a 0.75 V bench reference, ibias a 200 nA bench current into the pin, and thr a static code. One step is about 2.28 mV at the comparator, about 290 e at typ, and the benches run at code 9, the code nearest 3000 e (2750 to 3060 e at typ over 30 mismatch samples). The supply-step and coupling benches run at code 7.

## Layout

`layout/core.py` draws the core's three leaves with the kit's PCells and places them side by side (`make layout`, into build/layout/). Each leaf passes DRC and LVS in its own configuration of kind analog, and every bench simulates its extraction (capacitance only). The preamplifier and bias stay schematics with estimated wire loads, and so do the core's nets between the leaves (`spice/core.sp`), because the core drawing has no wiring between them yet.

| cell | area | width x height | drawn as |
|---|---|---|---|
| coupling | 5516 um2 | 69.0 x 79.9 um | Cc and Cc' as a matched MIM pair, Rb and Rb' interleaved in pairs with end dummies, precharge switches below |
| dac | 16781 um2 | 206.2 x 81.4 um | string of 79 rhigh bars of one width with end dummies, the multiplexer and select inverters apart |
| comparator | 2935 um2 | 96.2 x 30.5 um | input pair as four units a side in abba abba, mirror in abba, tail, gain stage and inverter beside them |
| core | 31860 um2 (bounding box) | 391.4 x 81.4 um | the three leaves 10 um apart |

The areas are the `CELL.area_um2` figures of the signoff runs in the CI run named under Results.

![core layout](doc/core_layout.png)


## Set-up

The project needs the tools of this machine kind: ngspice 45 with its d_cosim shim for Icarus, Yosys with read_slang, Icarus Verilog, KLayout, Python 3, a Python with the standalone `klayout` module in `$PYTHON_EXE` (default /opt/eda/bin/python3) for the layout scripts, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The current state is SIGNOFF OPEN, with the open items in `signoff/pending`.

Build everything and run the main job (`signoff run` on each configuration in signoff/):

    make signoff

Run the tests (netlist writer, measurement scripts, sequencer testbench):

    make test

`.ci/run` does both on a fresh clone and prints `signoff/pending` and its own wall and CPU time. Four records run outside CI:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges | `doc/crossings.md` |
| `make model-compare` | model against transistors at codes 3, 9 and 15, slow and fast | `doc/model.md` |
| `make leakage` | the largest detector leakage at which hits are still caught, and the threshold against leakage | `doc/leakage.md` |
| `make mixed-compare` | the hit trains at typ with the sequencer mixed and as transistors | `doc/mixed_sequencer.md` |

## Documents

- `doc/design_review.rst`: findings against the plan, their fixes and the runs that cover them.
- `doc/design_failures.md`: what failed on the way, with cause and fix.
- `doc/noise_contributors.md`: the noise contributors at each corner, from the noise1 densities.
- `doc/crossings.md`: the block benches at the crossings of the ranges.
- `doc/model.md`: the Verilog-A model's equations, its fits and its agreement with the transistors.
- `doc/leakage.md`: the detector leakage the channel tolerates.
- `doc/mixed_sequencer.md`: the mixed sequencer of the hit trains, its bridges, its run time and its agreement with the transistors.
