* SUPPLIES
vvdda vdda 0 {vdd}
vvss vss 0 0
vbench bench 0 {vdd}

* BENCH CURRENT
* With bench_mirror = 4 the current comes through a 1:4 PMOS mirror, 50 nA
* into one diode and four like it at the output, with about 2.5 times the
* current noise of the 1:1 mirror. A deck sets it after including this file,
* because the last definition of a parameter counts.
.param bench_mirror=1
.if (bench_mirror == 4)
iref bench_gate 0 50n
xbench_diode bench_gate bench_gate bench bench sg13_lv_pmos w=4u l=4u
xbench_out1 ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
xbench_out2 ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
xbench_out3 ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
xbench_out4 ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
.else
iref bench_gate 0 200n
xbench_diode bench_gate bench_gate bench bench sg13_lv_pmos w=4u l=4u
xbench_out ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
.endif

* REFERENCE AND CONTROLS
* rst and pre are held low from the start, as after a finished wake-up.
vvref vref_src 0 0.75
rvref vref_src vref 1k
rpd pd vss 10k
rrst rst vss 10k
rpre pre vss 10k
xwirecomp comp vss cparasitic c=20f ; the line to the sequencer
ccomp comp vss 3f

* DETECTOR AND INJECTION
cdet in vss 2p
rinj inj_src inj 1k
cinj inj in 10f
