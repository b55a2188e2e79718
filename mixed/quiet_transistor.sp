dipper-wake quiet with the sequencer as transistors
.include ../benches/channel.inc
.param electrons=1500
.include ../benches/train.inc
.end
