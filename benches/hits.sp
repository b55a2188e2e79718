dipper-wake hits: eight 6000 e charges at spread clock phases
.include channel.inc
.param electrons=6000
.include train.inc
.end
