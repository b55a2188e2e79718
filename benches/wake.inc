.param charge=6000
.csparam quiet_mixed={quiet_mixed}
.param step={charge*1.602e-19/1e-14}

* SLEEP AND RELEASE
* Both runs start from the operating point in power-down, which is the settled
* sleep, and release 20 ns before a clock edge with in discharged to 0 V by the
* bench switch. A sleep of any length the bench can afford leaves the channel
* warm, because inn, tap and the rail decay through leakage alone.
vpd pd_src 0 pwl(0 {vddd} 2.47u {vddd} 2.48u 0)
xmarks_pd1 edge_marks start=2.47u
xmarks_pd2 edge_marks start=2.475u
ssleep in vss pd_src 0 sleep_switch
.model sleep_switch sw vt={vddd/2} vh=0.01 ron=1k roff=1e15

* ONE HIT 40 US AFTER THE RELEASE
vinj inj_src 0 pwl(0 0 42.48u 0 42.49u {-step})

.control
set wr_singlescale
set wr_vecnames

* FLAG FROM SLEEP
save v(hit) v(xdut.rst) v(in) v(xdut.xcore.inp) v(xdut.xcore.inn)
tran 20n 50.5u
let hit = v(hit)
let rst = v(xdut.rst)
let in = v(in)
let inp = v(xdut.xcore.inp)
let inn = v(xdut.xcore.inn)
wrdata flags.txt hit rst in inp inn
rusage cputime

* HIT-FREE RUN
* The sequencer runs mixed here when quiet_mixed is 1, because the flag from
* sleep has already taken a hit through the transistor cells. reset drops the
* save list, so it is given again.
alterparam charge=0
if quiet_mixed = 1
  alterparam sequencer_mixed=1
end
reset
save v(hit) v(xdut.rst) v(in) v(xdut.xcore.inp) v(xdut.xcore.inn)
tran 20n 103u
let hit = v(hit)
let rst = v(xdut.rst)
let in = v(in)
let inp = v(xdut.xcore.inp)
let inn = v(xdut.xcore.inn)
wrdata quiet.txt hit rst in inp inn
rusage cputime
.endc
