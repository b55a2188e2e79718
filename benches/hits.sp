dipper-wake hits: eight 6000 e charges at spread clock phases
.include channel.inc
.param sequencer_mixed=1
.param electrons=6000
.include train.inc
.end
