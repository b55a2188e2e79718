dipper-wake noise_mirror: the noise bench with the bench current through a 1:4 PMOS mirror
.include preamp_core.inc
.param bench_mirror=4
.include noise_body.sp
.end
