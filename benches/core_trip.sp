core trip point at code 7

.include ../spice/bias.sp
.include ../spice/coupling.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/core.sp

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
iref bref 0 200n
xmbenchdiode bref bref vbench vbench sg13_lv_pmos w=4u l=4u
xmbenchmirror ibias bref vdda vdda sg13_lv_pmos w=4u l=4u
vref vrefsource 0 0.75
rref vrefsource vref 1k
xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda 0 bias

* LOGIC INPUTS
vpd pdsource 0 0
rpd pdsource pd 1k
vpre presource 0 0
rpre presource pre 1k
rrst rst 0 10k
vthr3 thr3source 0 0
rthr3 thr3source thr3 1k
vthr2 thr2source 0 {vddd}
rthr2 thr2source thr2 1k
vthr1 thr1source 0 {vddd}
rthr1 thr1source thr1 1k
vthr0 thr0source 0 {vddd}
rthr0 thr0source thr0 1k

* PREAMPLIFIER OUTPUT
vout outsource 0 dc 0.5 ac 0
rout outsource out 1k

xcore out thr3 thr2 thr1 thr0 vref pre pd ncomp pbias comp vdda_gated 0 core
cflop comp 0 3f

* INPUT FORCING
* A hit is fast against the coupling time constant, so the comparator decides
* on the step at inp against the tap-to-base split left by the precharge. Cc
* blocks DC, so inp is forced to base plus vstep instead, with pre released.
* The swept current through Rb lifts the string a little and inn follows its
* tap, so the threshold is taken as the split at vstep = 0, where Rb carries
* no current, plus the input difference at which comp rises. The trip at out
* is that threshold over the Cc gain from out to inp.
vstep step 0 0
eforce force xcore.base step 0 1
rforce force xcore.inp 1

.save v(comp) v(vdda_gated) v(out) v(xcore.inp) v(xcore.inn) v(xcore.base) v(xcore.tap)

.control
dc vstep 0 30m 50u
let split = v(xcore.tap) - v(xcore.base)
let input = v(xcore.inp) - v(xcore.inn)
let swing = v(comp) / v(vdda_gated)
meas dc string find split at=0
meas dc rise find input when swing=0.5 rise=1
let threshold = string + rise
set threshold = "$&threshold"

* COUPLING GAIN AT THE PRECHARGED POINT
alter rforce = 1e12
alter vout ac = 1
ac lin 1 1meg 1meg
let coupling = mag(v(xcore.inp) / v(out))
let trip_mv = 1000 * $threshold / coupling
let offset_mv = 1000 * ($threshold - 8 * 0.75 / 330)
print trip_mv offset_mv coupling
.endc

.end
