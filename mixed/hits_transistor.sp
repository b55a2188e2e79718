dipper-wake hits with the sequencer as transistors
.include ../benches/channel.inc
.param electrons=6000
.include ../benches/train.inc
.end
