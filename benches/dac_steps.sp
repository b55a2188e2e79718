dipper-wake dac_steps: tap over all 16 codes, worst step error in LSB
.include ../spice/coupling.sp

xdac thr3 thr2 thr1 thr0 vref base tap pd vdda vss dac

* SUPPLIES AND REFERENCE
vvdda vdda 0 {vdd}
vvss vss 0 0
vvref vref_source 0 0.75
rvref vref_source vref 1k

* CODE
* One DC sweep of the code, decoded into the four select lines, each driven
* through 10 kohm.
vcode code 0 0
bthr0 thr0_source 0 v={vddd} * (floor(v(code)) - 2 * floor(v(code) / 2))
bthr1 thr1_source 0 v={vddd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bthr2 thr2_source 0 v={vddd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bthr3 thr3_source 0 v={vddd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
rthr0 thr0_source thr0 10k
rthr1 thr1_source thr1 10k
rthr2 thr2_source thr2 10k
rthr3 thr3_source thr3 10k
rpd pd vss 10k

* COUPLING LOAD
xcoupling out base tap inp inn pre vdda vss coupling
vfollower follower 0 0.5
rfollower follower out 85k
rpre pre vss 10k

.control
save v(tap) v(base)
dc vcode 0 15 1
let level = v(tap) - v(base)
let step = level
let code = 1
while code < 16
  let step[code] = level[code] - level[code - 1]
  let code = code + 1
end
let lsb = level[15] / 16
let dnl_lsb = vecmax(abs(step / lsb - 1))
let step_mv = 1e3 * step[7]
let lsb_mv = 1e3 * lsb
print dnl_lsb step_mv lsb_mv
.endc
.end
