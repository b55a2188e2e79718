# dipper-wake

dipper-wake is one hit-detection channel for a body-worn radiation dosimeter, built as a hard macro on IHP SG13G2 with sg13_lv devices. It takes the charge of a small silicon PIN diode, flags every hit above a programmable threshold of about 3000 electrons, runs from 1.08 to 1.32 V over 0 to 70 C untrimmed, and falls to leakage in power-down. A small sequencer brings it out of power-down in a counted sequence and turns every comparator edge into one flag on the 1 MHz clock.

The threshold is set by an AC-coupled differential comparator. Both comparator inputs sit on one rhigh divider from vref through matched resistors, the signal side on the base tap and the reference side on a tap selected by the 4-bit code, so the preamplifier's DC level and drift never reach the comparator and one threshold step is a ratio of vref.

```
              Cf, discharge, rst switch
              +------||------+
              |              |
 detector ---in---[csa]------fb--NMOS follower--out---||Cc---inp----+
                                                          |         |
                                               base ------Rb        [comparator]--comp--[wake_seq]--hit
                                               tap  ------Rb'       |                     |    |
                                                          |         |                    rst  pre
                                                         inn--------+
                                                          |
                                                         Cc'--vss
 vref---[dac: rhigh string, base tap + 16 steps, 4-bit tap multiplexer]--base, tap
 ibias--[bias]--mirrors, filtered preamplifier line, header switch of the analog rail (pd)
```

## Results

All figures below come from the `signoff run` of `.ci/run` on a clean clone (commit 5d38216, 8 cores), on the schematic with estimated wire loads. None comes from an extracted layout or from the model yet. The whole-channel benches (`hits`, `quiet`, `wake`, `supply`) run the complete top level with the synthesised sequencer as kit standard cells.

| row | figure | limit | typ | slow | fast | state |
|---|---|---|---|---|---|---|
| catch_typ, catch | hits.flagged | 8 of 8 | 8 | 8 | 8 | met |
| reject_typ, reject | quiet.flagged | 0 of 8 | 0 | 0 | 0 | met |
| wake_flag | wake.flag_us | 50 us max | 43.0 | 43.0 | 43.0 | met |
| wake_quiet | wake.false_flags | 0 | 0 | 0 | 0 | met |
| reset_settling | wake.in_error_mv | 0.5 mV max | 0.377 | 0.469 | 0.123 | met |
| catch_core | core_hits.flagged | 8 of 8 | 8 | 8 | 8 | met |
| reject_core | core_quiet.flags | 0 | 0 | 0 | 0 | met |
| comp_single | core_hits.flags | 8 max | 8 | 8 | 8 | met |
| hit_overdrive | core_hits.overdrive_mv | 5 mV min | 32.1 | 32.7 | 39.3 | met |
| threshold_sigma | offset.threshold_e, sigma of 30 | 300 e max | 80.6 | 83.9 | 83.6 | met |
| noise | noise.enc_e (an estimate from .noise) | 500 e max | 598 | 450 | 1023 | open |
| noise_typ (stretch) | noise.enc_e | 350 e max | 598 | | | missed |
| signal_per_electron | noise.uv_per_e | 6 uV/e min | 6.24 | 6.21 | 5.82 | open |
| phase_margin | loop.pm_deg | 55 deg min | 98.4 | 95.4 | 103.3 | met |
| preamp_headroom | csa_train.headroom_v | 0.05 V min | 0.298 | 0.431 | 0.110 | met |
| active_current | supply.active_ua | 7 uA max | 5.04 | | | met |
| active_current_stretch | supply.active_ua | 4 uA max | 5.04 | | | missed |
| powerdown_current | supply.off_na | 100 nA max | | | 5.70 | met |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0, 0 | | | met |
| model_threshold, model_monotonic | model | 10 %, 0 | | | | not built |
| flow_setup, flow_hold, flow_route | flow | 0 ns, 0 ns, 0 | | | | not built |

The whole CI run took 32 minutes on 8 cores, of which the benches took 1884 s. In `signoff sim` runs of the same decks with eight runs at once, each 242 us whole-channel train (`hits`, `quiet`) took 25 to 27 minutes of one core, so these runs set the CI time. The whole-channel decks place breakpoint marks through every clock and pd edge and use gear of order 1 (`doc/design_failures.md`, Newton divergence at logic edges).

## Blocks

| block | file | ports |
|---|---|---|
| csa | spice/csa.sp | in out rst pd nbias pbias ncasc pcasc vdda vss |
| coupling | spice/coupling.sp | out base tap inp inn pre vdda vss |
| dac | spice/dac.sp | thr3 thr2 thr1 thr0 vref base tap pd vdda vss |
| comparator | spice/comparator.sp | inp inn comp pd nbias pbias vdda vss |
| bias | spice/bias.sp | ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss |
| core | spice/core.sp | out thr3 thr2 thr1 thr0 vref pre pd nbias pbias comp vdda vss |
| wake_seq | rtl/wake_seq.sv | clk pd comp hit rst pre (vddd vss in the synthesised netlist) |
| dipper_wake | spice/dipper_wake.sp | in vref ibias thr3 thr2 thr1 thr0 clk pd hit vdda vddd vss |

The analog blocks' `vdda` ports sit on `vdda_gated`, the rail behind the power-down header in `bias`. vref is a 0.75 V bench reference, ibias a 200 nA bench current into the pin, and thr a static code (7 is about 3000 e).

## Set-up

The project needs the tools of this machine kind: ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The current state is SIGNOFF OPEN, with the open items in `signoff/pending`.

Build everything and run the main job (`signoff run` on each configuration in signoff/):

    make signoff

Run the tests (netlist writer, measurement scripts, sequencer testbench):

    make test

`.ci/run` does both on a fresh clone and prints `signoff/pending`.

## Documents

- `doc/design_review.rst`: findings against the plan, their fixes and the runs that cover them.
- `doc/design_failures.md`: what failed on the way, with cause and fix.
