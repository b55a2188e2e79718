.include ../spice/bias.sp
.include ../spice/csa.sp

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
iref reference 0 200n
xbenchdiode reference reference vbench vbench sg13_lv_pmos w=4u l=4u
xbenchmirror ibias reference vdda vdda sg13_lv_pmos w=4u l=4u
vpd pdsource 0 0
rpd pdsource pd 1k
xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda 0 bias

* CONTROLS
vrst rstsource 0 {reset*vddd}
rrst rstsource rst 1k

* DETECTOR AND LOAD
cdetector in 0 2p
xcc out coupled cap_cmim w=36.3u l=36.3u
xrb coupled base 0 rhigh w=0.5u l=540u b=0
vbase base 0 0.68

* PREAMPLIFIER
* The loop is broken at the input gate by Tian's probe. The operating point
* stays closed through vprobe, so Cf, the discharge path and the detector
* load the loop exactly as in the channel.
xcore gate in out rst pd nbias pbias ncasc pcasc vdda_gated 0 csa_core
vprobe in gate dc 0 ac 1
iprobe 0 in dc 0 ac 0

.control
ac dec 20 1 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(in)-ac1.v(in)*ac2.i(vprobe))+ac1.v(in)+ac2.i(vprobe)))
let gain = mag(loop)
let phase = 180/pi*cph(loop)
meas ac unity when gain=1 fall=1
meas ac phase_unity find phase at=unity
let pm_deg = 180 + phase_unity
let dc_gain_db = db(gain[0])
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&unity"
echo "dc_gain_db = $&dc_gain_db"
.endc
