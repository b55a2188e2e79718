dipper-wake wake and a second release after 5 us of power-down, in one transient with the sequencer as transistors
.include ../benches/channel.inc

.param step={6000*1.602e-19/1e-14}

* RELEASES
vpd pd_src 0 pwl(0 {vddd} 2.47u {vddd} 2.48u 0 50.48u 0 50.49u {vddd} 55.47u {vddd} 55.48u 0)
xmarks_pd1 edge_marks start=2.47u
xmarks_pd2 edge_marks start=2.475u
xmarks_pd3 edge_marks start=50.48u
xmarks_pd4 edge_marks start=50.485u
xmarks_pd5 edge_marks start=55.47u
xmarks_pd6 edge_marks start=55.475u
ssleep in vss pd_src 0 sleep_switch
.model sleep_switch sw vt={vddd/2} vh=0.01 ron=1k roff=1e15

vinj inj_src 0 pwl(0 0 42.48u 0 42.49u {-step})

.control
set wr_singlescale
set wr_vecnames
save v(hit) v(xdut.rst) v(in) v(xdut.xcore.inp) v(xdut.xcore.inn) v(xdut.vdda_gated) v(xdut.pre)
tran 20n 156u
let hit = v(hit)
let rst = v(xdut.rst)
let in = v(in)
let inp = v(xdut.xcore.inp)
let inn = v(xdut.xcore.inn)
let rail = v(xdut.vdda_gated)
let pre = v(xdut.pre)
wrdata flags.txt hit rst in inp inn rail pre
rusage cputime
.endc
.end
