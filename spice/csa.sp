.subckt csa in out rst pd nbias pbias ncasc pcasc vdda vss
* The amplifier sits in csa_core with its input gate on a pin of its own, so
* that the loop bench can break the loop at the gate.
xcore in in out rst pd nbias pbias ncasc pcasc vdda vss csa_core
.ends csa

.subckt csa_core gate in out rst pd nbias pbias ncasc pcasc vdda vss

* INPUT
* The input NMOS has its source on vss, the detector's return, so a step of
* vdda never reaches the input loop.
xinput drain gate vss vss sg13_lv_nmos w=16u l=3u ng=4 ; 48 um2 against 1/f noise, about 3 uA near weak inversion
xinputcasc fold ncasc drain vss sg13_lv_nmos w=8u l=1u ng=2 ; holds the input drain while fold follows vdda

* FOLD
* fold follows vdda through the PMOS cascode, so the degenerated source sees a
* fixed drop and its current does not move with the supply.
xbleed fold bleedgate bleedtop vdda sg13_lv_pmos w=14u l=2u ng=2
xrbleed vdda bleedtop vss rhigh w=0.5u l=19u b=0 ; one unit, about 55 kohm
xfoldcasc amp pcasc fold vdda sg13_lv_pmos w=2u l=1u ; 100 nA output branch, fold pole near 8 MHz
xrise amp vss cap_cmim w=11.4u l=11.4u ; 0.2 pF, sets the rise near 1.5 us with gm and Cf
xsink amp nbias sinkfoot vss sg13_lv_nmos w=3u l=2u ; self-cascode, 100 nA and 10 Mohm or more at 0.2 V
xsinkfoot sinkfoot nbias vss vss sg13_lv_nmos w=3u l=8u

* FOLD REFERENCE
* The degenerated diode sets the fold current at 7 times its own. The line to
* the fold source is filtered by rhigh into a capacitor on vdda, because the
* mirrored diode and bench noise would otherwise double the preamplifier
* noise. rhigh rather than a long triode MOS, because a thin-oxide gate over
* tens of um2 leaks tens of pA into the line. The line is bypassed by a
* transmission gate while rst is high, so it is settled before the reset
* opens, and half-size dummies take back the charge. The pole sits near
* 18 kHz, below the shaped band. A larger capacitor does not settle through
* the degenerated diode within the reset at slow, and a larger resistor
* raises the charge that a supply step puts on the input.
xrefsink bleedref nbias reffoot vss sg13_lv_nmos w=4.5u l=2u ; self-cascode, about 0.5 uA and flat against bleedref
xreffoot reffoot nbias vss vss sg13_lv_nmos w=9u l=2u
xref bleedref bleedref reftop vdda sg13_lv_pmos w=2u l=2u ; 1:7 of the fold source
xrref1 vdda ref1 vss rhigh w=0.5u l=19u b=0 ; 7 units in series, matched to the fold resistor
xrref2 ref1 ref2 vss rhigh w=0.5u l=19u b=0
xrref3 ref2 ref3 vss rhigh w=0.5u l=19u b=0
xrref4 ref3 ref4 vss rhigh w=0.5u l=19u b=0
xrref5 ref4 ref5 vss rhigh w=0.5u l=19u b=0
xrref6 ref5 ref6 vss rhigh w=0.5u l=19u b=0
xrref7 ref6 reftop vss rhigh w=0.5u l=19u b=0
xrfilter bleedref bleedgate vss rhigh w=0.5u l=2205u b=0 ; 6 Mohm
xcfilter bleedgate vdda cap_cmim w=31.6u l=31.6u ; 1.5 pF to vdda, so the gate follows a supply step, 18 kHz
xbypassn bleedref rsta bleedgate vss sg13_lv_nmos w=0.3u l=0.13u
xbypassp bleedref rstb bleedgate vdda sg13_lv_pmos w=0.6u l=0.13u
xbypassdummyn bleedgate rstb bleedgate vss sg13_lv_nmos w=0.15u l=0.13u
xbypassdummyp bleedgate rsta bleedgate vdda sg13_lv_pmos w=0.3u l=0.13u
xclamp bleedgate pd clampmid vss sg13_lv_nmos w=0.3u l=0.13u ; stacked, one device leaks 0.2 nA at fast into the filter
xclamp2 clampmid pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* FEEDBACK
* Cf, the discharge path and the reset switch hang on amp, the amplifier's own
* high-impedance node, so the loop with rst high has one dominant pole on the
* detector and no shifter inside it.
xcf in amp cap_cmim w=2.35u l=2.35u ; 8.5 fF

* DISCHARGE
* A PMOS knee in series with a bounded NMOS chain. The knee sets a discharge
* time constant of 3 to 20 us over the corners for small signals. The
* chain caps the current near 250 pA once a hit or leakage lifts amp by more
* than about 60 mV. The knee well is on amp, because a well on vdda would leave
* no room for its gate below the input level.
xknee amp knee mid amp sg13_lv_pmos w=0.5u l=10u ; 1:960 of the knee diode
xlimit1 mid limit chain1 vss sg13_lv_nmos w=0.5u l=5u ; 8 units in series, 1:64 of the limit diode
xlimit2 chain1 limit chain2 vss sg13_lv_nmos w=0.5u l=5u
xlimit3 chain2 limit chain3 vss sg13_lv_nmos w=0.5u l=5u
xlimit4 chain3 limit chain4 vss sg13_lv_nmos w=0.5u l=5u
xlimit5 chain4 limit chain5 vss sg13_lv_nmos w=0.5u l=5u
xlimit6 chain5 limit chain6 vss sg13_lv_nmos w=0.5u l=5u
xlimit7 chain6 limit chain7 vss sg13_lv_nmos w=0.5u l=5u
xlimit8 chain7 limit in vss sg13_lv_nmos w=0.5u l=5u

* DISCHARGE REPLICA
* replica copies the DC level of in at the input current density, limit sits
* one chain-unit Vgs above it and knee one PMOS Vsg below it.
xreplica replica replica vss vss sg13_lv_nmos w=1.2u l=3u ; input density at 0.2 uA
xreplicasrc replica pbias vdda vdda sg13_lv_pmos w=2u l=2u ; one unit
xlimitdiode limit limit replica vss sg13_lv_nmos w=4u l=5u ng=8 ; 8 chain units in parallel
xlimitsrc limit pbias vdda vdda sg13_lv_pmos w=2u l=40u ; 15 nA
xkneediode knee knee replica replica sg13_lv_pmos w=48u l=1u ng=8
xkneesink knee nbias vss vss sg13_lv_nmos w=0.3u l=20u ; 10 nA

* RESET SWITCH
* NMOS only, because in sits near 0.2 V where a PMOS would not conduct. The
* half-size dummy on in takes back the channel charge when rst falls.
xreset amp rsta in vss sg13_lv_nmos w=0.3u l=0.13u
xresetdummy in rstb in vss sg13_lv_nmos w=0.15u l=0.13u

* RST ON THE ANALOG RAIL
* rst comes from vddd. Two inverters on vdda drive every switch and dummy, so
* each pair swings the same rail and its charges still cancel when the two
* supplies differ (blank settling 1.19 mV at vdda 1.32 V, vddd 1.08 V with rst
* taken straight from the pin).
xinvn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp rstb rst vdda vdda sg13_lv_pmos w=1u l=0.13u
xrestoren rsta rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrestorep rsta rstb vdda vdda sg13_lv_pmos w=1u l=0.13u

* FOLLOWER
* PMOS in its own well, because amp rests at the input level, too low for an
* NMOS follower.
xfollow vss amp out out sg13_lv_pmos w=8u l=1u ng=2 ; 0.24 to 0.39 V above amp
xfollowsrc out pbias vdda vdda sg13_lv_pmos w=3u l=2u ; 0.4 uA

* WIRE LOADS
xwirein in vss cparasitic c=20f
xwireamp amp vss cparasitic c=10f
xwireout out vss cparasitic c=20f
.ends csa_core
