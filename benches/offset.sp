dipper-wake offset: threshold in electrons at code 9 for one mismatch sample
.include preamp_core.inc

* ONE 1500 E CHARGE
* Small enough that comp stays low, so the peak is the plain signal.
.param step={1500*1.602e-19/1e-14}
vinj inj_src 0 pwl(0 0 5u 0 5.01u {-step})

* INPUT FORCING
* A hit is fast against the coupling time constant, so the comparator decides
* on the step at inp against the tap-to-base split. Cc blocks DC, so inp is
* forced to base plus vstep for the trip point. The threshold is the split at
* vstep = 0, where Rb carries no current, plus the input difference at which
* comp rises. The force is then lifted for the transient.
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
let threshold = string + rise
set threshold = "$&threshold"

* The peak comes within 2 us of the charge, so the transient ends 5 us after
* it. The 5 us lead is kept, because in some samples inp - inn drifts by up to
* 0.5 mV over it and the resting value follows.
alter rforce = 1e12
tran 10n 10u
let signal = v(xcore.inp) - v(xcore.inn)
meas tran resting find signal at=4.9u
meas tran peak max signal from=5u to=10u
let uv_per_e = 1e6 * (peak - resting) / 1500
let threshold_mv = 1e3 * $threshold
let threshold_e = 1e6 * $threshold / uv_per_e
print threshold_mv uv_per_e threshold_e
.endc
.end
