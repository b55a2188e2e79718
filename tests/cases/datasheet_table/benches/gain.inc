.include ../spice/csa.sp
.include ../spice/dac.sp
