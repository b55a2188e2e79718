dipper-wake loop gain and phase with rst low, for the datasheet
.param reset=0
.include ../benches/loop.inc

.control
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain phase
.endc
.end
