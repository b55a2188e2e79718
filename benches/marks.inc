* STEP MARKS
* The kit's MOS model has no voltage limiting, and a long first step into a
* logic edge can drive Newton to NaN, from which ngspice retries never
* recover. Corners every 0.25 ns through each clock and pd edge keep the step
* short where the flops switch.
.subckt edge_marks start=0 period=1
vmark0 mark0 0 pulse(0 1 {start} 0.25n 0.25n 0.25n {period})
vmark1 mark1 0 pulse(0 1 {start+1n} 0.25n 0.25n 0.25n {period})
vmark2 mark2 0 pulse(0 1 {start+2n} 0.25n 0.25n 0.25n {period})
vmark3 mark3 0 pulse(0 1 {start+3n} 0.25n 0.25n 0.25n {period})
vmark4 mark4 0 pulse(0 1 {start+4n} 0.25n 0.25n 0.25n {period})
rmark0 mark0 0 1meg
rmark1 mark1 0 1meg
rmark2 mark2 0 1meg
rmark3 mark3 0 1meg
rmark4 mark4 0 1meg
.ends edge_marks

* COMPARATOR EDGE STEPS
* comp moves at no known time, and its slow edge clocks the capture flop.
* Each source follows comp without loading it and charges a capacitor along a
* tanh that turns where the cells switch, so the truncation error keeps the
* time step short only while comp crosses there. Switches sensing comp did not
* limit the step enough on its slow falling edge.
.subckt comp_marks sense
.param level={vddd} width={0.015*vddd}
bcmark1 cmark1 0 v={0.5*tanh((v(sense)-0.40*level)/width)}
bcmark2 cmark2 0 v={0.5*tanh((v(sense)-0.45*level)/width)}
bcmark3 cmark3 0 v={0.5*tanh((v(sense)-0.50*level)/width)}
bcmark4 cmark4 0 v={0.5*tanh((v(sense)-0.55*level)/width)}
bcmark5 cmark5 0 v={0.5*tanh((v(sense)-0.60*level)/width)}
ccmark1 cmark1 0 1p
ccmark2 cmark2 0 1p
ccmark3 cmark3 0 1p
ccmark4 cmark4 0 1p
ccmark5 cmark5 0 1p
.ends comp_marks
