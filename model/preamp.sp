dipper-wake model: discharge and loop gain of the preamplifier
.include @HEADER@
.include @NETLIST@

vvdda vdda 0 {vdd}
vvss vss 0 0
rpd pd vss 10k
rrst rst vss 10k

* PREAMPLIFIER LOOP
* The loop bench's arrangement: the loop is broken at the input gate by Tian's
* probe and stays closed at DC. A DC current out of in makes the discharge
* carry exactly that current, which gives its law against amp - in.
vbench bench 0 {vdd}
iref bench_gate 0 200n
xbench_diode bench_gate bench_gate bench bench sg13_lv_pmos w=4u l=4u
xbench_out ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
xbias ibias pd rst nbias pbias ncasc pcasc ncomp rail vdda vss bias
cdetector in 0 2p
xloop gate in out rst pd nbias pbias ncasc pcasc rail vss csa_core
vprobe in gate dc 0 ac 0
iprobe 0 in dc 0 ac 0
iout 0 out dc 0 ac 0
xload out load_base load_tap load_inp load_inn load_pre rail vss coupling
vload_base load_base 0 0.68
vload_tap load_tap 0 0.70
rload_pre load_pre vss 10k

* FEEDBACK AND RISE CAPACITORS
* Copies of Cf and of the capacitor on amp, at the corner's capacitance.
vcf cf 0 dc 0 ac 0
xcf cf 0 cap_cmim w=@CF_W@ l=@CF_L@
vcamp camp 0 dc 0 ac 0
xcamp camp 0 cap_cmim w=@CAMP_W@ l=@CAMP_L@

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* DISCHARGE LAW
* From 20 pA into in to 1 nA out of it, past the chain's cap; the points
* where amp has run into its rail are dropped by the fit.
dc iprobe 20p -1n -5p
wrdata discharge.txt i(vprobe) v(in) v(xloop.amp) v(out)

* LOOP GAIN AT REST AND AT A SWING
op
wrdata rest.txt i(vprobe) v(in) v(xloop.amp) v(out)
alter vprobe acmag = 1
ac dec 20 1 100meg
wrdata tian_rest_voltage.txt v(in) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 100meg
wrdata tian_rest_current.txt v(in) i(vprobe)
alter iprobe acmag = 0

alter iprobe dc = @LEAK@
op
wrdata swing.txt i(vprobe) v(in) v(xloop.amp) v(out)
alter vprobe acmag = 1
ac dec 20 1 100meg
wrdata tian_swing_voltage.txt v(in) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 100meg
wrdata tian_swing_current.txt v(in) i(vprobe)
alter iprobe acmag = 0
alter iprobe dc = 0

* FOLLOWER AND CAPACITORS
* The three sources drive circuits that share no node, so one run serves all.
alter iout acmag = 1
alter vcf acmag = 1
alter vcamp acmag = 1
ac dec 10 1k 10meg
wrdata admittance.txt v(out) i(vcf) i(vcamp)
.endc
.end
