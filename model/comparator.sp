dipper-wake model: coupling network and comparator
.include @HEADER@
.include @NETLIST@

vvdda vdda 0 {vdd}
vvss vss 0 0
rpd pd vss 10k
rrst rst vss 10k

* BIAS
vbench bench 0 {vdd}
iref bench_gate 0 200n
xbench_diode bench_gate bench_gate bench bench sg13_lv_pmos w=4u l=4u
xbench_out ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
xbias ibias pd rst nbias pbias ncasc pcasc ncomp rail vdda vss bias

* COUPLING
* base and tap are held at their code-9 levels, so the string's own
* resistance stays out of Rb and Rb'. The leaves stand here and not the core,
* because a DAC schematic that no longer matches its drawing leaves the core's
* extraction with generic net names, and inp and inn could then not be reached.
vout out 0 dc 0.5 ac 0
vbase base 0 @BASE@
vtap tap 0 @TAP@
iinp 0 inp dc 0 ac 0
iinn 0 inn dc 0 ac 0
rpre pre vss 10k
xcoupling out base tap inp inn pre rail vss coupling
xload inp inn load_comp pd ncomp pbias rail vss comparator
xwireinp inp vss cparasitic c=5f ; the core's wiring between the leaves, from its extraction at typ
xwireinn inn vss cparasitic c=6f
cload_comp load_comp vss 23f

* COMPARATOR
* inn on the code-9 tap and inp a difference above it, from the rest level
* base - tap, stepped twice over the trip point.
vtap_comp tap_comp 0 @TAP@
vdifference inp_comp tap_comp pwl(0 @REST@ 1u @REST@)
xcomparator inp_comp tap_comp comp pd ncomp pbias rail vss comparator
ccomp comp vss 23f

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* COUPLING
alter iinp acmag = 1
ac dec 10 1k 10meg
wrdata coupling_signal.txt v(inp) v(inn)
alter iinp acmag = 0
alter iinn acmag = 1
ac dec 10 1k 10meg
wrdata coupling_reference.txt v(inn) v(inp)
alter iinn acmag = 0
alter vout acmag = 1
ac dec 10 1k 10meg
wrdata coupling_attenuation.txt v(inp) v(inn)

* COMPARATOR TRIP AND DELAY
dc vdifference -4m 4m 0.02m
wrdata trip.txt v(comp)
meas dc trip when v(comp)=@HALF@ rise=1
let first = trip + @OVERDRIVE1@
let second = trip + @OVERDRIVE2@
let rest = @REST@
alter @vdifference[pwl] = [ 0 $&rest 5u $&rest 5.01u $&first 25u $&first 25.01u $&rest 45u $&rest 45.01u $&second 65u $&second ]
tran 10n 65u
wrdata delay.txt v(inp_comp,tap_comp) v(comp)
.endc
.end
