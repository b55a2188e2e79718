dipper-wake supply: analog current in power-down and measuring
.include channel.inc

* POWER-DOWN, THEN ACTIVE FROM 10.48 US
* The run starts in power-down, so the operating point is the settled sleep
* state with the gated rail collapsed, which is where the header leaks most.
vpd pd_src 0 pwl(0 {vddd} 10.47u {vddd} 10.48u 0)
xmarks_pd1 edge_marks start=10.47u
xmarks_pd2 edge_marks start=10.475u
vinj inj_src 0 0

.save i(vvdda) i(vvddd) i(vvref) i(vclk) v(ibias)
.tran 20n 56u
.meas tran idd_off avg i(vvdda) from=2u to=10u
.meas tran iddd_off avg i(vvddd) from=2u to=10u
.meas tran ibias_v avg v(ibias) from=2u to=10u

* ACTIVE
* Everything the channel draws while measuring: the analog rail, the logic
* rail, the string's current from vref and the clock pin. The pin's charge
* flows back into the bench source, so its average current is near zero. It
* is counted as the charge that the source delivers on rising edges, which a
* clock driver on vddd would draw from its supply.
.meas tran idda_active avg i(vvdda) from=46u to=56u
.meas tran iddd_active avg i(vvddd) from=46u to=56u
.meas tran iref_active avg i(vvref) from=46u to=56u
.meas tran iclk_active avg par('max(-i(vclk),0)') from=46u to=56u
.meas tran off_na param='-idd_off*1e9'
.meas tran off_logic_na param='-iddd_off*1e9'
.meas tran vdda_ua param='-idda_active*1e6'
.meas tran vddd_ua param='-iddd_active*1e6'
.meas tran vref_ua param='-iref_active*1e6'
.meas tran clk_ua param='iclk_active*1e6'
.meas tran active_ua param='vdda_ua+vddd_ua+vref_ua+clk_ua'
.end
