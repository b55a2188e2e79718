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

The datasheet (`doc/datasheet.md`) has every row with its lowest, typical and highest figure over the corners, the curves, the supply current of each block, the hit spacing, the detector leakage and the supported supply relation. All figures below come from the `signoff run` of `.ci/run` on a clean clone (commit 4736f6e, 8 cores), which ends SIGNOFF PASS on every configuration. The view column says where each figure comes from. "schematic, core extracted" means the preamplifier and bias as schematics with estimated wire loads and the core (coupling, dac, comparator and the wiring between them) from its extraction, capacitance only. The whole-channel benches (`hits`, `quiet`, `wake`, `supply`) run the complete top level. `supply` and the flag from sleep in `wake` run the synthesised sequencer as kit standard cells, and the hit trains and the hit-free run of `wake` run it mixed, with the four cells on `rst`, `pre` and `pd` as kit cells and the rest event-driven in Icarus (`doc/mixed_sequencer.md`). Every bench runs at code 9 except `supply_step` and `coupling_tau`, which run at code 7.

| row | figure | limit | typ | slow | fast | view | state |
|---|---|---|---|---|---|---|---|
| catch_typ, catch | hits.flagged | 8 of 8 | 8 | 8 | 8 | schematic, core extracted | met |
| reject_typ, reject | quiet.flagged | 0 of 8 | 0 | 0 | 0 | schematic, core extracted | met |
| wake_flag | wake.flag_us | 50 us max | 43.0 | 43.0 | 43.0 | schematic, core extracted | met |
| wake_quiet | wake.false_flags | 0 | 0 | 0 | 0 | schematic, core extracted | met |
| reset_settling | wake.in_error_mv | 0.5 mV max | 0.020 | 0.006 | 0.007 | schematic, core extracted | met |
| blank_settling | wake.blank_error_mv | 1 mV max | 0.381 | 0.341 | 0.661 | schematic, core extracted | met |
| catch_core | core_hits.flagged | 8 of 8 | 8 | 8 | 8 | schematic, core extracted | met |
| reject_core | core_quiet.flags | 0 | 0 | 0 | 0 | schematic, core extracted | met |
| comp_single | core_hits.flags | 8 max | 8 | 8 | 8 | schematic, core extracted | met |
| hit_overdrive | core_hits.overdrive_mv, before comp rises | 5 mV min | 14.5 | 11.3 | 14.4 | schematic, core extracted | met |
| threshold_sigma | offset.threshold_e, sigma of 30 | 300 e max | 62.6 | 59.8 | 72.5 | schematic, core extracted | met |
| noise | noise.enc_e (an estimate from .noise) | 500 e max | 264 | 218 | 372 | schematic, core extracted | met |
| noise_typ (stretch) | noise.enc_e | 350 e max | 264 | | | schematic, core extracted | met |
| noise_mirror | noise_mirror.enc_e, bench current through a 1:4 mirror (an estimate from .noise) | 500 e max | 308 | 248 | 448 | schematic, core extracted | met |
| signal_per_electron | noise.uv_per_e | 6 uV/e min | 7.83 | 7.94 | 6.92 | schematic, core extracted | met |
| phase_margin | loop.pm_deg | 55 deg min | 96.2 | 98.5 | 93.4 | schematic | met |
| reset_phase_margin | loop_reset.pm_deg (rst high) | 55 deg min | 74.8 | 72.9 | 75.4 | schematic | met |
| supply_step | supply_step.pulses | 0 | 0 | 0 | 0 | schematic, core extracted | met |
| preamp_headroom | csa_train.headroom_v | 0.05 V min | 0.259 | 0.091 | 0.444 | schematic | met |
| active_current | supply.active_ua (vdda, vddd, vref and the clock pin) | 7 uA max | 6.90 | | | schematic, core extracted | met |
| active_current_stretch | supply.active_ua | 4 uA max | 6.90 | | | schematic, core extracted | missed |
| powerdown_current | supply.off_na (vdda) | 100 nA max | | | 6.59 | schematic, core extracted | met |
| powerdown_logic_current | supply.off_logic_na (vddd, clock running) | 1000 nA max | 69.1 | 22.2 | 513 | schematic, core extracted | met |
| model_threshold | model.threshold_error_pct | 10 % max | 1.66 | 2.95 | 3.86 | model against schematic, core extracted | met |
| model_monotonic | model.reversals over 16 codes | 0 | 0 | 0 | 0 | model | met |
| scurve_threshold, scurve_noise | scurve.threshold_pull, scurve.sigma_pull | -3 to 3 | 1.27, -0.71 | 0.40, -0.65 | 1.20, -0.68 | model, noise from .noise | met |
| double_hit | hit_spacing.resolved_us | 6 us max | 3.74 | 4.52 | 2.97 | schematic, core extracted | met |
| spacing_model | hit_spacing.model_error_pct | 10 % max | 0.75 | 2.47 | 5.53 | model against schematic, core extracted | met |
| logic_bench, logic_reset, logic_rearm | logic.failures, logic.unknown_outputs, logic.rearm_errors | 0 | 0, 0, 0 | | | RTL in Icarus | met |
| flow_setup, flow_hold | flow.setup_slack_ns, flow.hold_slack_ns (slow and fast, 5 % derate) | 0 ns min | 49.45, 0.123 | | | routed sequencer | met |
| flow_route | flow.violations | 0 | 0 | | | routed sequencer | met |
| routed_bench, routed_reset | flow.routed_failures, flow.routed_unknown_outputs | 0 | 0, 0 | | | routed netlist in Icarus | met |
| offset_sigma (comparator) | comparator_offset.offset_mv, sigma of 30 | 0.6 mV max | 0.528 | 0.526 | 0.529 | extracted | met |
| dac_dnl (dac) | dac_steps.dnl_lsb, worst of 30 | 0.5 LSB max | 0.043 | 0.043 | 0.043 | extracted | met |
| coupling_tau (coupling) | coupling_tau.tau_us | 3 to 5 us at typ | 4.07 | | | extracted | met |
| core_threshold_sigma (core) | core_offset.threshold_mv, sigma of 30 | 1.8 mV max | 0.556 | 0.555 | 0.557 | extracted | met |

The rows marked with a cell run in that cell's own configuration of kind analog, on its extraction. The four planted faults are caught: the fold-filter return (`tests/faults/csa_filter_return.patch`, `supply_step`), the DAC tap swap (`tests/faults/dac_tap_swap.patch`, `model_monotonic`), the layout's centroid gates (`tests/faults/layout_centroid_gates.patch`) and the capture armed on one low sample of comp (`tests/faults/wake_seq_single_low_arm.patch`, `logic_bench`).

The whole CI run took 15 min 0 s on 8 cores and 98.7 CPU-minutes, as printed at the end of `.ci/run`, with the machine to itself. The spec stage of the channel took 11.6 minutes and its faults stage 1.1 minutes, and the core's configuration took 1.3 minutes. The transient decks on the preamplifier and core use the KLU solver, which quartered the core trains and halved the bisections; before that (616a8ba) the run took 36 min 10 s and 192.9 CPU-minutes (`doc/design_failures.md`). On two cores the same work would take at least 50 minutes.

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

The analog blocks' `vdda` ports sit on `vdda_gated`, the rail behind the power-down header in `bias`. vref is a 0.75 V bench reference, ibias a 200 nA bench current into the pin, and thr a static code. One step is about 2.28 mV at the comparator, about 290 e at typ, and the benches run at code 9, the code nearest 3000 e (2775 to 3020 e at typ over 30 mismatch samples). The supply-step and coupling benches run at code 7.

## Layout

`layout/core.py` draws the core's three leaves with the kit's PCells and wires them into the core (`make layout`, into build/layout/). The comparator sits beside the coupling network, so inp and inn run a few microns, and the DAC is mirrored so that its tap, select and supply pins face the other two. base runs under the row and tap above the comparator. The core and each leaf pass DRC and LVS in their own configurations of kind analog, and every bench that uses the core simulates the core's extraction (capacitance only). The core's own row holds the mismatch sigma of its threshold at code 9, at the comparator input, to 1.8 mV, which is 300 e at the 6 uV/e of the signal_per_electron row. The preamplifier and bias stay schematics with estimated wire loads.

| cell | area | width x height | drawn as |
|---|---|---|---|
| coupling | 5516 um2 | 69.0 x 79.9 um | Cc and Cc' as a matched MIM pair, Rb and Rb' interleaved in pairs with end dummies, precharge switches below |
| dac | 16781 um2 | 206.2 x 81.4 um | string of 79 rhigh bars of one width with end dummies, the multiplexer and select inverters apart |
| comparator | 2935 um2 | 96.2 x 30.5 um | input pair as four units a side in abba abba, mirror in abba, tail, gain stage and inverter beside them |
| core | 33025 um2 | 390.8 x 84.5 um | coupling, comparator and mirrored DAC in one row, wired in Metal2 to Metal4, a vss rail along the bottom edge |

The areas are the `CELL.area_um2` figures of the signoff runs in the CI run named under Results. The core's ports are labelled at its edges:

| edge | ports | layer |
|---|---|---|
| top | out | Metal2 |
| top | vdda, pd, thr0 to thr3, vref | Metal3 |
| top | comp | Metal4 |
| bottom | vss (rail along the edge) | Metal2 |
| bottom | pre | Metal3 |
| bottom | nbias, pbias | Metal4 |

![core layout](doc/core_layout.png)


## Set-up

The project needs the tools of this machine kind: ngspice 45 with its d_cosim shim for Icarus, Yosys with read_slang, Icarus Verilog, KLayout, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow) for the sequencer's flow, Python 3, a Python with the standalone `klayout` module in `$PYTHON_EXE` (default /opt/eda/bin/python3) for the layout scripts, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Every configuration now ends SIGNOFF PASS. `signoff/pending` lists one figure of the project's own that is not met, the agreement of the mixed and the transistor sequencer (`mixed_agreement`).

Build everything and run the main job (`signoff run` on each configuration in signoff/):

    make signoff

Run the tests (netlist writer, measurement scripts, sequencer testbench):

    make test

`.ci/run` does both on a fresh clone and prints `signoff/pending` and its own wall and CPU time. These records run outside CI:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges | `doc/crossings.md` |
| `make supplies` | the whole-channel benches with vdda and vddd apart | `doc/crossings.md` |
| `make model-compare` | model against transistors at codes 3, 9 and 15, slow and fast | `doc/model.md` |
| `make leakage` | the largest detector leakage at which hits are still caught, and the threshold against leakage | `doc/leakage.md` |
| `make mixed-compare` | the hit trains at typ with the sequencer mixed and as transistors | `doc/mixed_sequencer.md` |
| `make datasheet-plots` | the datasheet's curves and block currents (`DATASHEET_CI_ROOT` names a tree that `.ci/run` has run in, for the S-curve and the hit spacing) | `doc/datasheet.md`, `doc/plots/` |

## Documents

- `doc/design_review.rst`: findings against the plan, their fixes and the runs that cover them.
- `doc/design_failures.md`: what failed on the way, with cause and fix.
- `doc/noise_contributors.md`: the noise contributors at each corner, from the noise1 densities.
- `doc/crossings.md`: the block benches at the crossings of the ranges, and the whole channel with the supplies apart.
- `doc/model.md`: the Verilog-A model's equations, its fits and its agreement with the transistors.
- `doc/leakage.md`: the detector leakage the channel tolerates.
- `doc/datasheet.md`: the channel's datasheet.
- `doc/mixed_sequencer.md`: the mixed sequencer of the hit trains, its bridges, its run time and its agreement with the transistors.
- `doc/flow.md`: the sequencer's stock OpenROAD flow, its constraints and the routed-netlist testbench.
- `doc/scurve.md`: the S-curves at code 9 and their fit.
- `doc/hit_spacing.md`: the shortest hit spacing and the threshold after a hit.
