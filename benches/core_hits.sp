dipper-wake core_hits: eight 6000 e charges on the preamplifier and core, comp counted
.include preamp_core.inc
.param electrons=6000
.include core_train.inc
.end
