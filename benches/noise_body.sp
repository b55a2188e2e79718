* One 1500 e charge at 5 us gives the transient signal per electron. It stays
* under the threshold, so the comparator does not switch and kick the input.
.param step={1500*1.602e-19/1e-14}
vinj inj_src 0 dc 0 ac 1 pwl(0 0 5u 0 5.01u {-step})

.options method=gear reltol=1e-4 abstol=1e-10
.control
* The summary argument keeps the per-device densities in noise1 for
* scripts/noise_contributors.py. Its per-device totals in noise2 are wrong for
* OSDI devices and are not used.
noise v(xcore.inp, xcore.inn) vinj dec 20 100 100meg 1
let noise_uv = 1e6 * onoise_total
set noise = "$&noise_uv"
setplot noise1
set filetype=ascii
write noise1.raw all

save v(xcore.inp) v(xcore.inn)
tran 10n 25u
let input = v(xcore.inp) - v(xcore.inn)
meas tran resting find input at=4.9u
meas tran peak max input from=5u to=25u
let uv_per_e = 1e6 * (peak - resting) / 1500
let noise_uv = $noise
let enc_e = noise_uv / uv_per_e
print noise_uv uv_per_e enc_e
.endc
