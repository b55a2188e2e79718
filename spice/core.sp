.subckt core out thr3 thr2 thr1 thr0 vref pre pd nbias pbias comp vdda vss

xcoupling out base tap inp inn pre vdda vss coupling
xdac thr3 thr2 thr1 thr0 vref base tap pd vdda vss dac
xcomparator inp inn comp pd nbias pbias vdda vss comparator

* WIRE LOADS
xwireinp inp vss cparasitic c=15f
xwireinn inn vss cparasitic c=15f
xwirebase base vss cparasitic c=30f ; string tap to the coupling resistor
xwiretap tap vss cparasitic c=30f ; multiplexer output to the coupling resistor
xwirecomp comp vss cparasitic c=20f ; to the sequencer

.ends core
