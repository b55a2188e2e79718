dipper-wake supply: analog current in power-down and measuring
.include channel.inc

* POWER-DOWN, THEN ACTIVE FROM 10.48 US
* The run starts in power-down, so the operating point is the settled sleep
* state with the gated rail collapsed, which is where the header leaks most.
vpd pd_src 0 pwl(0 {vddd} 10.47u {vddd} 10.48u 0)
xmarks_pd1 edge_marks start=10.47u
xmarks_pd2 edge_marks start=10.475u
vinj inj_src 0 0

* A chgtol of 0.1 pC lets the kit cells' small node charges take longer steps,
* which halves the run time and moves the wake figures by under 0.02 mV.
.options method=gear reltol=1e-4 abstol=1e-10 maxord=1 klu chgtol=1e-13
.save i(vvdda) v(ibias)
.tran 20n 56u
.meas tran idd_off avg i(vvdda) from=2u to=10u
.meas tran ibias_v avg v(ibias) from=2u to=10u
.meas tran idd_active avg i(vvdda) from=46u to=56u
.meas tran off_na param='-idd_off*1e9'
.meas tran active_ua param='-idd_active*1e6'
.end
