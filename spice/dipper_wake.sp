.subckt dipper_wake in vref ibias thr3 thr2 thr1 thr0 clk pd hit vdda vddd vss

* ANALOG
xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss bias
xcsa in out rst pd nbias pbias ncasc pcasc vdda_gated vss csa
xcore out thr3 thr2 thr1 thr0 vref pre pd ncomp pbias comp vdda_gated vss core

* SEQUENCER
* The hit trains run the sequencer mixed, with its cells off the analog nets
* event-driven, because the whole sequencer as transistors sets their run time.
.if (sequencer_mixed == 1)
xseq clk pd comp hit rst pre vddd vss wake_seq_mixed supply={vddd}
.else
xseq clk pd comp hit rst pre vddd vss wake_seq
.endif

* WIRE LOADS
* Control lines cross from the logic corner to the preamplifier and coupling.
xwire_rst rst vss cparasitic c=15f
xwire_pre pre vss cparasitic c=15f
xwire_clk clk vss cparasitic c=20f
xwire_pd pd vss cparasitic c=20f

.ends dipper_wake
