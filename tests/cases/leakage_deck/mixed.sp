.subckt amp in out vss
r1 in out 1k
.ends amp
.subckt other in out vss
r1 in out 1k
.ends other
