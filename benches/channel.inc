* WHOLE CHANNEL
.include ../spice/bias.sp
.include ../spice/csa.sp
.include ../spice/coupling.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/core.sp
.include ../spice/dipper_wake.sp
.include ../build/wake_seq/wake_seq.sp
.include ../build/wake_seq/wake_seq_mixed.sp
.include sg13g2_stdcell.spice

xdut in vref ibias thr3 thr2 thr1 thr0 clk pd hit vdda vddd vss dipper_wake

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0
vbench bench 0 {vdd}

* BENCH CURRENT
* A PMOS mirror from vdda with its diode on a bench supply, so only the output
* device is counted on vdda and it stops when the pin is pulled to vdda.
iref bench_gate 0 200n
xbench_diode bench_gate bench_gate bench bench sg13_lv_pmos w=4u l=4u
xbench_out ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u

* REFERENCE AND CODE
vvref vref_src 0 0.75
rvref vref_src vref 1k
.include code.inc

* CLOCK
vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
.include marks.inc
.param sequencer_mixed=0
.if (sequencer_mixed == 0)
xmarks_clk edge_marks start=0.5u period=0.5u
xmarks_comp xdut.comp comp_marks
.endif

* POWER-DOWN
rpd pd_src pd 1k

* DETECTOR AND INJECTION
* Electrons are negative, so the injection step falls.
cdet in vss 2p
rinj inj_src inj 1k
cinj inj in 10f

* INTEGRATION
* A chgtol of 0.1 pC lets the kit cells' small node charges take longer steps,
* which halves the run time and moves the wake figures by under 0.02 mV.
.options method=gear reltol=1e-4 abstol=1e-10 maxord=1 klu chgtol=1e-13
