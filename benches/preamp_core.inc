* PREAMPLIFIER AND CORE WITHOUT THE SEQUENCER
.include ../spice/bias.sp
.include ../spice/csa.sp
.include ../spice/coupling.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/core.sp

xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss bias
xcsa in out rst pd nbias pbias ncasc pcasc vdda_gated vss csa
xcore out thr3 thr2 thr1 thr0 vref pre pd ncomp pbias comp vdda_gated vss core

.include preamp_bench.inc
.include code.inc
