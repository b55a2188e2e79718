.include charges.inc

vpd pd_src 0 pwl(0 {vddd} 0.47u {vddd} 0.48u 0)
xmarks_pd1 edge_marks start=0.47u
xmarks_pd2 edge_marks start=0.475u

.control
set wr_singlescale
set wr_vecnames
save v(hit) v(xdut.comp) v(xdut.xcore.inp) v(xdut.xcore.inn) v(xdut.rst) v(xdut.pre) v(xdut.xseq.armed)
tran 20n 242u
let hit = v(hit)
let comp = v(xdut.comp)
let inp = v(xdut.xcore.inp)
let inn = v(xdut.xcore.inn)
let rst = v(xdut.rst)
let pre = v(xdut.pre)
let armed = v(xdut.xseq.armed)
wrdata flags.txt hit comp inp inn rst pre armed
rusage cputime
.endc
