dipper-wake core_offset: threshold of the core at code 9, at the comparator input
.include ../spice/bias.sp

* SUPPLIES AND BIAS
vvdda vdda 0 {vdd}
vvss vss 0 0
vbench bench 0 {vdd}
iref bench_gate 0 200n
xbench_diode bench_gate bench_gate bench bench sg13_lv_pmos w=4u l=4u
xbench_out ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
rpd pd vss 10k
rrst rst vss 10k
xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss bias

* REFERENCE, CODE AND CONTROLS
vvref vref_source 0 0.75
rvref vref_source vref 1k
.include code.inc
rpre pre vss 10k

* FOLLOWER AND SEQUENCER LOADS
vfollower follower 0 0.5
rfollower follower out 85k
xwirecomp comp vss cparasitic c=20f
ccomp comp vss 3f

xcore out thr3 thr2 thr1 thr0 vref pre pd ncomp pbias comp vdda_gated vss core

* INPUT FORCING
* Cc blocks DC, so inp is forced to base plus vstep. The threshold is the
* tap-to-base split at vstep = 0 plus the input difference at which comp rises.
vstep force_step 0 0
eforce force xcore.base force_step 0 1
rforce force xcore.inp 1

.options method=gear reltol=1e-4 abstol=1e-10
.control
save v(comp) v(vdda_gated) v(xcore.inp) v(xcore.inn) v(xcore.base) v(xcore.tap)
dc vstep 0 30m 50u
let split = v(xcore.tap) - v(xcore.base)
let input = v(xcore.inp) - v(xcore.inn)
let swing = v(comp) / v(vdda_gated)
meas dc string find split at=0
meas dc rise find input when swing=0.5 rise=1
let threshold_mv = 1e3 * (string + rise)
let split_mv = 1e3 * string
print threshold_mv split_mv
.endc
.end
