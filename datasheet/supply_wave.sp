dipper-wake one 10 mV step of vdda on the preamplifier and core at code 7, for the datasheet
.include ../spice/bias.sp
.include ../spice/csa.sp
.include ../spice/coupling.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/core.sp

* The circuit and sources of benches/supply_step.sp, with the step up alone.
xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss bias
xcsa in out rst pd nbias pbias ncasc pcasc vdda_gated vss csa
xcore out thr3 thr2 thr1 thr0 vref pre pd ncomp pbias comp vdda_gated vss core

* SUPPLY WITH ONE STEP
.param vstep=10m
vvdda vdda_src 0 pwl(0 {vdd} 20u {vdd} 21u {vdd+vstep})
rvdda vdda_src vdda 1
vvss vss 0 0

* BENCH CURRENT
iref bench_gate 0 200n
xbench_diode bench_gate bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
xbench_out ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u

* REFERENCE, CODE 7 AND CONTROLS
vvref vref_src 0 0.75
rvref vref_src vref 1k
vthr_high thr_high 0 {vddd}
rthr3 thr3 vss 10k
rthr2 thr_high thr2 10k
rthr1 thr_high thr1 10k
rthr0 thr_high thr0 10k
rpd pd vss 10k
rrst rst vss 10k
rpre pre vss 10k
ccomp comp vss 3f

* DETECTOR AND INJECTION PATH
* No charge is injected. The path stays to load in as in the other benches.
cdet in vss 2p
vinj inj_src 0 0
rinj inj_src inj 1k
cinj inj in 10f

.options method=gear reltol=1e-4 abstol=1e-10
.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(vdda_gated) v(comp) v(xcore.inp) v(xcore.inn)
tran 20n 60u
let vdda = v(vdda)
let gated = v(vdda_gated)
let input = v(xcore.inp) - v(xcore.inn)
let comp = v(comp)
wrdata supply.txt vdda gated input comp

meas tran before find input at=19.9u
meas tran top max input from=20u to=60u
meas tran bottom min input from=20u to=60u
meas tran comp_peak max comp from=20u to=60u
let peak_mv = 1e3 * max(top - before, before - bottom)
let comp_peak_v = comp_peak
echo "peak_mv = $&peak_mv"
echo "comp_peak_v = $&comp_peak_v"
.endc
.end
