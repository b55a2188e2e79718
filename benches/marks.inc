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
* comp moves at no known time, and its slow edge clocks the capture flop. The
* switches sense it without loading it, and each one limits the time step as
* comp nears its threshold, so the step is short where the flop switches.
.subckt comp_marks sense
.param level={vddd}
scmark1 cmark1 0 sense 0 comp_mark1
scmark2 cmark2 0 sense 0 comp_mark2
scmark3 cmark3 0 sense 0 comp_mark3
scmark4 cmark4 0 sense 0 comp_mark4
rcmark1 cmark_supply cmark1 1meg
rcmark2 cmark_supply cmark2 1meg
rcmark3 cmark_supply cmark3 1meg
rcmark4 cmark_supply cmark4 1meg
vcmark cmark_supply 0 1
.model comp_mark1 sw vt={0.3*level} vh=0.01 ron=1meg roff=2meg
.model comp_mark2 sw vt={0.45*level} vh=0.01 ron=1meg roff=2meg
.model comp_mark3 sw vt={0.6*level} vh=0.01 ron=1meg roff=2meg
.model comp_mark4 sw vt={0.75*level} vh=0.01 ron=1meg roff=2meg
.ends comp_marks
