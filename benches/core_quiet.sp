dipper-wake core_quiet: eight 1500 e charges on the preamplifier and core, comp counted
.include preamp_core.inc
.param electrons=1500
.include core_train.inc
.end
