dipper-wake pulses at out and inp - inn for hits of 1500, 3000 and 6000 e, for the datasheet
.include ../benches/preamp_core.inc

* ONE HIT A RUN
* Each run starts from the operating point, so no hit sits on the tail of
* the one before.
.param electrons=1500
.param step={electrons*1.602e-19/1e-14}
vinj inj_src 0 pwl(0 0 5u 0 5.01u {-step})

.options method=gear reltol=1e-4 abstol=1e-10
.control
set wr_singlescale
set wr_vecnames

* The measures carry the charge in their names, because a failed .meas
* keeps the value of an earlier run.
save v(out) v(xcore.inp) v(xcore.inn) v(comp)
tran 20n 35u
let out = v(out)
let input = v(xcore.inp) - v(xcore.inn)
let comp = v(comp)
wrdata pulses_1500.txt out input comp
meas tran rest_out_1500 find out at=4.9u
meas tran top_out_1500 max out from=5u to=35u
meas tran rest_input_1500 find input at=4.9u
meas tran top_input_1500 max input from=5u to=35u
let out_1500_mv = 1e3 * (top_out_1500 - rest_out_1500)
let input_1500_mv = 1e3 * (top_input_1500 - rest_input_1500)
echo "out_1500_mv = $&out_1500_mv"
echo "input_1500_mv = $&input_1500_mv"

alterparam electrons=3000
reset
save v(out) v(xcore.inp) v(xcore.inn) v(comp)
tran 20n 35u
let out = v(out)
let input = v(xcore.inp) - v(xcore.inn)
let comp = v(comp)
wrdata pulses_3000.txt out input comp
meas tran rest_out_3000 find out at=4.9u
meas tran top_out_3000 max out from=5u to=35u
meas tran rest_input_3000 find input at=4.9u
meas tran top_input_3000 max input from=5u to=35u
let out_3000_mv = 1e3 * (top_out_3000 - rest_out_3000)
let input_3000_mv = 1e3 * (top_input_3000 - rest_input_3000)
echo "out_3000_mv = $&out_3000_mv"
echo "input_3000_mv = $&input_3000_mv"

alterparam electrons=6000
reset
save v(out) v(xcore.inp) v(xcore.inn) v(comp)
tran 20n 35u
let out = v(out)
let input = v(xcore.inp) - v(xcore.inn)
let comp = v(comp)
wrdata pulses_6000.txt out input comp
meas tran rest_out_6000 find out at=4.9u
meas tran top_out_6000 max out from=5u to=35u
meas tran rest_input_6000 find input at=4.9u
meas tran top_input_6000 max input from=5u to=35u
let out_6000_mv = 1e3 * (top_out_6000 - rest_out_6000)
let input_6000_mv = 1e3 * (top_input_6000 - rest_input_6000)
echo "out_6000_mv = $&out_6000_mv"
echo "input_6000_mv = $&input_6000_mv"
.endc
.end
