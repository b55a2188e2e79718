small loop deck
.include ../spice/csa.sp
.end
