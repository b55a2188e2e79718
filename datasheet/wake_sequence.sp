dipper-wake wake-up from power-down release to the flag of one 6000 e hit, for the datasheet
.include ../benches/channel.inc
.param sequencer_mixed=1

* RELEASE AND ONE HIT
* The hit lands 40 us after the release of pd, as in the wake bench.
.param step={6000*1.602e-19/1e-14}
vpd pd_src 0 pwl(0 {vddd} 0.47u {vddd} 0.48u 0)
xmarks_pd1 edge_marks start=0.47u
xmarks_pd2 edge_marks start=0.475u
vinj inj_src 0 pwl(0 0 40.48u 0 40.49u {-step})

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(vddd) v(hit) v(xdut.rst) v(xdut.pre) v(xdut.comp) v(xdut.xseq.armed) v(xdut.xcore.inp) v(xdut.xcore.inn)
tran 20n 47u
let pd = v(pd)
let rst = v(xdut.rst)
let pre = v(xdut.pre)
let armed = v(xdut.xseq.armed)
let comp = v(xdut.comp)
let hit = v(hit)
let input = v(xdut.xcore.inp) - v(xdut.xcore.inn)
wrdata wake.txt pd rst pre armed comp hit input

* EDGES FROM THE RELEASE
let half = v(vddd)[0] / 2
meas tran rst_fall when v(xdut.rst)=$&half fall=1
meas tran pre_fall when v(xdut.pre)=$&half fall=1
meas tran armed_rise when v(xdut.xseq.armed)=$&half rise=1
meas tran hit_rise when v(hit)=$&half rise=1
let rst_us = 1e6 * (rst_fall - 0.48u)
let pre_us = 1e6 * (pre_fall - 0.48u)
let armed_us = 1e6 * (armed_rise - 0.48u)
let flag_us = 1e6 * (hit_rise - 0.48u)
echo "rst_us = $&rst_us"
echo "pre_us = $&pre_us"
echo "armed_us = $&armed_us"
echo "flag_us = $&flag_us"
rusage cputime
.endc
.end
