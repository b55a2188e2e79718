comparator input offset at the core's operating common mode

.include ../spice/bias.sp
.include ../spice/comparator.sp

* SUPPLIES AND BIAS
vvdda vdda 0 {vdd}
vbench bench 0 {vdd}
iref bench_gate 0 200n
xbench_diode bench_gate bench_gate bench bench sg13_lv_pmos w=4u l=4u
xbench_out ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
rpd pd 0 10k
rrst rst 0 10k
xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda 0 bias

* INPUTS
* Both inputs sit at the base tap's level of 0.68 V behind the 1.6 Mohm of
* the coupling resistors. The difference is swept about that common mode.
vcommon common 0 0.68
vdifference difference 0 0
einp inp_source common difference 0 0.5
einn inn_source common difference 0 -0.5
rinp inp_source inp 1.6meg
rinn inn_source inn 1.6meg

xdut inp inn comp pd ncomp pbias vdda_gated 0 comparator
cflop comp 0 3f

.control
save v(comp) v(vdda_gated) v(inp) v(inn)
dc vdifference -20m 20m 20u
let input = v(inp) - v(inn)
let swing = v(comp) / v(vdda_gated)
meas dc trip find input when swing=0.5 rise=1
let offset_mv = 1000 * trip
print offset_mv
.endc

.end
