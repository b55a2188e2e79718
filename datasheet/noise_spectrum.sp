dipper-wake noise spectrum at the comparator input with its contributors, for the datasheet
.include ../benches/preamp_core.inc
.include ../benches/noise_body.sp
.end
