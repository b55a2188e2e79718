dipper-wake loop gain and phase with rst held high, for the datasheet
.param reset=1
.include ../benches/loop.inc

.control
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain phase
.endc
.end
