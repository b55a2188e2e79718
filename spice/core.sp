.subckt core out thr3 thr2 thr1 thr0 vref pre pd nbias pbias comp vdda vss

xcoupling out base tap inp inn pre vdda vss coupling
xdac thr3 thr2 thr1 thr0 vref base tap pd vdda vss dac
xcomparator inp inn comp pd nbias pbias vdda vss comparator

.ends core
