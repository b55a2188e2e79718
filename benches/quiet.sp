dipper-wake quiet: eight 1500 e charges at spread clock phases
.include channel.inc
.param sequencer_mixed=1
.param electrons=1500
.include train.inc
.end
