.include charges.inc

* DETECTOR LEAKAGE
* A DC current out of in, zero unless the leakage search sets it.
.param leak=0
ileak in vss {leak}

* The comparator output is counted in place of the sequencer's flag.
.options method=gear reltol=1e-4 abstol=1e-10
.control
set wr_singlescale
set wr_vecnames
save v(comp) v(xcore.inp) v(xcore.inn)
tran 20n 242u
let hit = v(comp)
let comp = v(comp)
let inp = v(xcore.inp)
let inn = v(xcore.inn)
wrdata flags.txt hit comp inp inn
rusage cputime
.endc
