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
