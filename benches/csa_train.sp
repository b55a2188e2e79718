csa hit train with detector and follower load
.include ../spice/bias.sp
.include ../spice/csa.sp
.param qstep=96.1m

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
iref reference 0 200n
xbenchdiode reference reference vbench vbench sg13_lv_pmos w=4u l=4u
xbenchmirror ibias reference vdda vdda sg13_lv_pmos w=4u l=4u
xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda 0 bias

* CONTROLS
* pd is released at 0 and rst at 12 us, as the sequencer would.
vpd pdsource 0 pwl(0 {vddd} 10n 0)
rpd pdsource pd 1k
vrst rstsource 0 pwl(0 {vddd} 12u {vddd} 12.01u 0)
rrst rstsource rst 1k

* DETECTOR AND HITS
* Each 96.1 mV step on 10 fF puts 6000 electrons on in.
cdetector in 0 2p
vhit hitsource 0 pwl(0 0 40u 0 40.01u {-1*qstep} 65.125u {-1*qstep}
+ 65.135u {-2*qstep} 90.25u {-2*qstep} 90.26u {-3*qstep} 115.375u {-3*qstep}
+ 115.385u {-4*qstep} 140.5u {-4*qstep} 140.51u {-5*qstep} 165.625u {-5*qstep}
+ 165.635u {-6*qstep} 190.75u {-6*qstep} 190.76u {-7*qstep} 215.875u {-7*qstep}
+ 215.885u {-8*qstep})
rhit hitsource hit 1k
cinject hit in 10f

* PREAMPLIFIER AND LOAD
xcsa in out rst pd nbias pbias ncasc pcasc vdda_gated 0 csa
xcc out coupled cap_cmim w=36.3u l=36.3u
xrb coupled base 0 rhigh w=0.5u l=540u b=0
vbase base 0 0.68

* THERMAL VOLTAGE
bthermal thermal 0 v=8.617333e-5*(temper+273.15)

* KLU: every figure the same as with the default solver to five digits at
* slow and fast, in less time. Transient only: .noise and the offset bench's
* DC sweep keep the default solver.
.options method=gear reltol=1e-4 abstol=1e-10 klu
.save v(out) v(xcsa.xcore.amp) v(xcsa.xcore.fold) v(vdda_gated) v(thermal)

.control
tran 20n 240u

* FIRST HIT AT out
meas tran base_out avg v(out) from=39u to=39.9u
meas tran top_out max v(out) from=40u to=65u
meas tran top_time max_at v(out) from=40u to=65u
let step = top_out - base_out
let uv_per_e = step/6000*1e6
let level_low = base_out + 0.1*step
let level_high = base_out + 0.9*step
let level_tail = base_out + step/exp(1)
meas tran time_low when v(out)=$&level_low rise=1 from=40u
meas tran time_high when v(out)=$&level_high rise=1 from=40u
meas tran time_tail when v(out)=$&level_tail fall=1 from=$&top_time
let rise_us = (time_high - time_low)*1e6
let decay_us = (time_tail - top_time)*1e6

* OUTPUT NODE OVER THE TRAIN
* amp swings up from the input level. The fold cascode leaves saturation when
* amp comes within 4 kT/q of fold, and the follower's source when out comes
* within 4 kT/q of the rail. headroom_v is the smaller of the two distances,
* at its lowest over the train.
let cascode = v(xcsa.xcore.fold) - v(xcsa.xcore.amp) - 4*v(thermal)
let source = v(vdda_gated) - v(out) - 4*v(thermal)
let margin = (cascode + source - abs(cascode - source))/2
meas tran peak_amp max v(xcsa.xcore.amp) from=40u to=240u
meas tran least_margin min margin from=40u to=240u
let peak_out_v = peak_amp
let headroom_v = least_margin

echo "peak_out_v = $&peak_out_v"
echo "headroom_v = $&headroom_v"
echo "uv_per_e = $&uv_per_e"
echo "rise_us = $&rise_us"
echo "decay_us = $&decay_us"
.endc
.end
