dipper-wake supply current of each analog block at rest, code 9, for the datasheet
.include ../spice/bias.sp
.include ../spice/csa.sp
.include ../spice/coupling.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/core.sp

* BLOCKS WITH A METER ON EACH RAIL
* The bias block is what vdda carries beyond the two meters. It holds the
* header, the mirrors and the bench current into ibias.
xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss bias
vmeter_csa vdda_gated csa_rail 0
xcsa in out rst pd nbias pbias ncasc pcasc csa_rail vss csa
vmeter_core vdda_gated core_rail 0
xcore out thr3 thr2 thr1 thr0 vref pre pd ncomp pbias comp core_rail vss core

.include ../benches/preamp_bench.inc
.include ../benches/code.inc

vinj inj_src 0 0

.options method=gear reltol=1e-4 abstol=1e-10
.control
tran 20n 30u
meas tran vdda_current avg i(vvdda) from=20u to=30u
meas tran csa_current avg i(vmeter_csa) from=20u to=30u
meas tran core_current avg i(vmeter_core) from=20u to=30u
meas tran string_current avg i(vvref) from=20u to=30u
let vdda_ua = -1e6 * vdda_current
let csa_ua = 1e6 * csa_current
let core_ua = 1e6 * core_current
let bias_ua = vdda_ua - csa_ua - core_ua
let string_ua = -1e6 * string_current
print vdda_ua csa_ua core_ua bias_ua string_ua
.endc
.end
