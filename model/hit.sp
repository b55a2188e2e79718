dipper-wake model: single hits on the preamplifier and core, threshold bisected on charge
.include @HEADER@
.include @NETLIST@
.include @WIRING@

* DETECTOR LEAKAGE
* A DC current out of in, zero unless the bench is run with --leak.
.param leak=@LEAK@
ileak in vss {leak}

* SINGLE HIT
* The step is set by the bisection below, exactly electrons times 1.602e-19 C
* into the 10 fF injection capacitor.
vinj inj_src 0 pwl(0 0 @HIT@ 0)

* SOLVER
* KLU orders the matrix itself: 2.2 times as fast as the default solver on
* this deck, and the same whatever names the extraction gives the nets (a
* DAC extracted with generic names ran 9.5 times as fast). Transient only;
* the .noise and DC-sweep benches keep the default solver.
.options klu

.control
save v(comp)
@BISECTION@
.endc
.end
