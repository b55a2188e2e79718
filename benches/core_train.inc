.include charges.inc

* DETECTOR LEAKAGE
* A DC current out of in, zero unless the leakage search sets it.
.param leak=0
ileak in vss {leak}

* The comparator output is counted in place of the sequencer's flag.
* KLU: a quarter of the default solver's run time, with every figure the same
* to five digits at typ, slow and fast. Transient only: .noise and the offset
* bench's DC sweep keep the default solver.
.options method=gear reltol=1e-4 abstol=1e-10 klu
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
