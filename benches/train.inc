.include charges.inc

vpd pd_src 0 pwl(0 {vddd} 0.47u {vddd} 0.48u 0)

* Backward Euler (gear of order 1) and KLU got furthest through the clock
* edges of the kit's flops before 'timestep too small'.
.options method=gear reltol=1e-4 abstol=1e-10 maxord=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(hit) v(xdut.xcore.inp) v(xdut.xcore.inn)
tran 20n 242u
let hit = v(hit)
let inp = v(xdut.xcore.inp)
let inn = v(xdut.xcore.inn)
wrdata flags.txt hit inp inn
rusage cputime
.endc
