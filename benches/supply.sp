dipper-wake supply: analog current measuring and in power-down
.include channel.inc

* ACTIVE, THEN POWER-DOWN AT 45 US
vpd pd_src 0 pwl(0 {vddd} 0.47u {vddd} 0.48u 0 45u 0 45.01u {vddd})
vinj inj_src 0 0

.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.save i(vvdda) v(ibias)
.tran 20n 100u
.meas tran idd_active avg i(vvdda) from=32u to=42u
.meas tran idd_off avg i(vvdda) from=85u to=100u
.meas tran ibias_v avg v(ibias) from=85u to=100u
.meas tran active_ua param='-idd_active*1e6'
.meas tran off_na param='-idd_off*1e9'
.end
