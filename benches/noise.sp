dipper-wake noise: noise at the comparator input over the signal per electron
.include preamp_core.inc
.include noise_body.sp
.end
