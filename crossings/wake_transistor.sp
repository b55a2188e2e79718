dipper-wake wake with the sequencer as transistors in both runs
.include ../benches/channel.inc
.param quiet_mixed=0
.include ../benches/wake.inc
.end
