.subckt bias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss

* POWER-DOWN CONTROL
* The whole analog rail is gated by one header, because lv NMOS off-leakage
* at fast and 70 C is near 10 nA for each 2u/2u device and would break the
* power-down budget if every branch kept its drain on vdda.
* The header gate is driven by its own buffer, so the pin sees one small
* inverter in place of the 80 um gate.
xmhead vdda_gated pdbuf vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 ; 0.5 mV drop at 5 uA, a few nA off
xcrail vdda_gated vss cap_cmim w=26u l=26u ; 1 pF, holds the rail through comparator and logic edges
xmpdp pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xmpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u
xmbufp pdbuf pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmbufn pdbuf pdb vss vss sg13_lv_nmos w=0.5u l=0.13u

* PIN CUT AND PULL-UP
* In power-down the pin is cut from its diode and held at vdda, so the bench
* mirror that feeds it sees no drain voltage and delivers only leakage.
xmcut1 ibias pdb cut vss sg13_lv_nmos w=1u l=0.5u ; stacked pair to keep off-leakage low
xmcut2 cut pdb ncomp vss sg13_lv_nmos w=1u l=0.5u
xmpull ibias pdb vdda vdda sg13_lv_pmos w=0.5u l=0.5u

* REFERENCE DIODE
* The comparator and the other mirrors here hang on the diode itself, with a
* decoupling capacitor against the kick of the comparator's switching stage.
xmref ncomp ncomp vss vss sg13_lv_nmos w=2u l=2u ; unit NMOS, 200 nA
xmclamp ncomp pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; gate held low while the rail is off
xcdiode ncomp vss cap_cmim w=26u l=26u ; 1 pF, MIM because a gate capacitor here leaks nA

* PREAMPLIFIER LINE
* The preamplifier mirrors only small or degenerated currents from the diode,
* so its line is a plain connection through a short resistor.
xrnbias ncomp nbias vss rhigh w=1u l=10u ; 14 kohm

* PMOS REFERENCE
xmsinkp pbias ncomp vss vss sg13_lv_nmos w=2u l=2u ; 200 nA
xmdiodep pbias pbias vdda_gated vdda_gated sg13_lv_pmos w=2u l=2u ; unit PMOS, 200 nA

* NMOS CASCODE GATE
* The input cascode of the preamplifier passes noise on this gate to the input
* through the input device's output conductance, so the gate comes from two
* diodes in weak inversion at 200 nA, whose low impedance keeps the line quiet.
xmsrcnc ncasc pbias vdda_gated vdda_gated sg13_lv_pmos w=2u l=2u ; 200 nA
xmdiodenc2 ncasc ncasc ncmid vss sg13_lv_nmos w=1u l=1u
xmdiodenc1 ncmid ncmid vss vss sg13_lv_nmos w=1u l=1u

* PMOS CASCODE GATE
* Two PMOS diodes below vdda put the fold of the preamplifier one cascode Vsg
* higher, about 0.5 V under vdda, and it follows vdda.
xmsinkpc pcasc ncomp vss vss sg13_lv_nmos w=1u l=2u ; 100 nA
xmdiodepc2 pcasc pcasc pcmid pcmid sg13_lv_pmos w=0.3u l=2.5u
xmdiodepc1 pcmid pcmid vdda_gated vdda_gated sg13_lv_pmos w=0.3u l=2.5u

.ends bias
