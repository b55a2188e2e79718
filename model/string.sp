dipper-wake model: string at every code
.include @HEADER@
.include @NETLIST@
.include @DAC_SCHEMATIC@

vvdda vdda 0 {vdd}
vvss vss 0 0
rpd pd vss 10k

* STRING AT EVERY CODE
* Three copies of the DAC: unloaded, 1 nA into base and 1 nA into tap, which
* give the tap voltages and the string's source resistance at base and tap.
* They are the schematic, spice/dac.sp renamed dac_schematic, so that a wrong
* tap in the circuit reaches the model. The extraction is capacitance only
* and adds nothing at DC.
vcode code 0 0
bthr0 thr0_source 0 v={vddd} * (floor(v(code)) - 2 * floor(v(code) / 2))
bthr1 thr1_source 0 v={vddd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bthr2 thr2_source 0 v={vddd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bthr3 thr3_source 0 v={vddd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
rthr0 thr0_source thr0 10k
rthr1 thr1_source thr1 10k
rthr2 thr2_source thr2 10k
rthr3 thr3_source thr3 10k
vvref vref_source 0 0.75
rvref1 vref_source vref1 1k
rvref2 vref_source vref2 1k
rvref3 vref_source vref3 1k
xdac1 thr3 thr2 thr1 thr0 vref1 base1 tap1 pd vdda vss dac_schematic
xdac2 thr3 thr2 thr1 thr0 vref2 base2 tap2 pd vdda vss dac_schematic
xdac3 thr3 thr2 thr1 thr0 vref3 base3 tap3 pd vdda vss dac_schematic
ibase2 0 base2 1n
itap3 0 tap3 1n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

dc vcode 0 15 1
wrdata string.txt v(base1) v(tap1) v(base2) v(tap2) v(base3) v(tap3)

.endc
.end
