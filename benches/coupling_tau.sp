dipper-wake coupling_tau: time constant at inp after a step on out
.include ../spice/dac.sp
.include ../spice/comparator.sp

xcoupling out base tap inp inn pre vdda vss coupling

* SUPPLIES
vvdda vdda 0 {vdd}
vvss vss 0 0

* FOLLOWER
* A 10 mV step through the follower's output impedance. At code 7 the
* attenuated step stays under the threshold, so comp stays low.
vfollower follower 0 pwl(0 0.5 2u 0.5 2.01u 0.51)
rfollower follower out 85k

* STRING AND MULTIPLEXER AT CODE 7
* base and tap see the string's own source impedance (about 0.6 Mohm at the
* base tap), which adds to Rb and Rb'.
vvref vref_source 0 0.75
rvref vref_source vref 1k
vhigh high 0 {vdd}
rthr3 thr3 vss 10k
rthr2 high thr2 10k
rthr1 high thr1 10k
rthr0 high thr0 10k
rpd pd vss 10k
rpre pre vss 10k
xdac thr3 thr2 thr1 thr0 vref base tap pd vdda vss dac

* COMPARATOR
* Tail bias from a bench current into a copy of the tail self-cascode.
ibias vdda nbias 430n
xmbiastop nbias nbias biasfoot vss sg13_lv_nmos w=4u l=2u
xmbiasfoot biasfoot nbias vss vss sg13_lv_nmos w=8u l=2u
xcomparator inp inn comp pd nbias vdda vdda vss comparator
ccomp comp vss 3f

.control
save v(inp) v(out)
tran 5n 40u
let signal = v(inp) - v(inp)[0]
meas tran peak max signal from=2u to=40u
let upper = 0.8 * peak
let lower = upper / exp(1)
meas tran tupper when signal=$&upper fall=1
meas tran tlower when signal=$&lower fall=1
let tau_us = 1e6 * (tlower - tupper)
let peak_mv = 1e3 * peak
print tau_us peak_mv
.endc
.end
