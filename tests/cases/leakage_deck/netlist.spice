.subckt amp in out vss
r1 in out 2k
.ends amp
