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

Figures of the last runs, from the schematic with estimated wire loads. None comes from an extracted layout or from the model yet. Each names the bench that made it (`signoff sim signoff/dipper_wake.toml BENCH --corner CORNER`, or the whole `signoff run`).

RESULTS_TABLE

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
