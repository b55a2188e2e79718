.subckt dipper_wake in vref ibias thr3 thr2 thr1 thr0 clk pd hit vdda vddd vss

* ANALOG
xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss bias
xcsa in out rst pd nbias pbias ncasc pcasc vdda_gated vss csa
xcore out thr3 thr2 thr1 thr0 vref prea pd ncomp pbias comp vdda_gated vss core

* PRECHARGE RESTORE
* pre comes from the logic rail. Two inverters on vdda give the coupling's
* NMOS switches a gate that swings to the analog rail, as the gates of their
* PMOS partners do, so the switch charges on inp and inn match with vddd above
* or below vdda. They sit on vdda, not on the gated rail, so pre still holds
* the switches on through power-down, as it did from the logic rail.
xprerestore1n preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u
xprerestore1pa preb pre stack vdda sg13_lv_pmos w=0.3u l=5u ; narrow, long and stacked: its gate sees vddd, up to 0.24 V under vdda, while pre is high in power-down
xprerestore1pb stack pre vdda vdda sg13_lv_pmos w=0.3u l=5u ; 3.8 nA at ff, 70 C with vddd 0.24 V under vdda, 10 nA as two 0.5/2 um, 20 nA as one
xprerestore2n prea preb vss vss sg13_lv_nmos w=0.5u l=0.13u ; a minimum inverter: it drives the 15 fF line and about 2 fF of switch gates
xprerestore2p prea preb vdda vdda sg13_lv_pmos w=1u l=0.13u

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
xwire_pre prea vss cparasitic c=15f ; the restore sits beside the sequencer
xwire_clk clk vss cparasitic c=20f
xwire_pd pd vss cparasitic c=20f
xwire_comp comp vss cparasitic c=20f

.ends dipper_wake
