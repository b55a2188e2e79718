.subckt csa in out rst pd nbias pbias ncasc pcasc vdda vss
* The amplifier sits in csa_core with its input gate on a pin of its own, so
* that the loop bench can break the loop at the gate. pd is not needed inside.
xcore in in out rst nbias pbias ncasc pcasc vdda vss csa_core
.ends csa

.subckt csa_core gate in out rst nbias pbias ncasc pcasc vdda vss

* INPUT AND FOLD
xinput fold gate vdda vdda sg13_lv_pmos w=24u l=1.5u ng=4 ; 36 um2 against 1/f noise, 2.36 uA near weak inversion, gm 47 to 55 uS
xsink fold nbias vss vss sg13_lv_nmos w=26u l=2u ng=13 ; 13 units of 2u fingers, input plus load current
xcascode amp boost fold vss sg13_lv_nmos w=4u l=2u ng=2 ; wide for a small Vgs above fold

* CASCODE BOOST
* The lv NMOS has an Early voltage near 1 V at these currents, so a plain
* cascode left the amplifier gain under 600. A local common-source stage
* drives the cascode gate and holds fold at its own Vgs.
xboost boost fold vss vss sg13_lv_nmos w=0.5u l=10u ; narrow and long, fold 0.16 to 0.28 V
xboostsrc boost pbias vdda vdda sg13_lv_pmos w=2u l=20u ; 30 nA

* LOAD
xload load pbias vdda vdda sg13_lv_pmos w=2u l=2u ; one unit, 0.24 to 0.32 uA
xloadcasc amp pcasc load vdda sg13_lv_pmos w=0.5u l=2.5u ; narrow, leaves 0.1 V on the unit at slow and 0.14 V at fast
xrise amp vss cap_cmim w=5u l=5u ; 39 fF, 0.7 to 0.85 us rise at out

* LEVEL SHIFTER
* Cf, the discharge path and the reset switch hang from fb, one NMOS Vgs above
* amp. in sits at 1.03 V at fast, only 35 mV under the limit of the cascoded
* load, so amp must sit below in to take a hit.
xshift fb fb amp vss sg13_lv_nmos w=4u l=2u ng=2 ; 0.24 V at slow, 0.15 V at fast
xshiftsrc fb pbias vdda vdda sg13_lv_pmos w=2u l=20u ; 30 nA
xstart vdda amp fb vss sg13_lv_nmos w=1u l=0.5u ; pulls fb up while amp is high after power-up, off in operation

* FEEDBACK
* Discharge is a PMOS knee in series with a bounded NMOS chain. A single
* weak-inversion device bounded at 250 pA would give Cf a 1.3 us small-signal
* time constant and take part of the charge during the rise. The knee, biased
* near 35 pA, sets 5 to 14 us for small signals. The chain caps the current
* near 250 pA once a hit or leakage lifts fb by more than about 60 mV.
xcf in fb cap_cmim w=2.8u l=2.8u ; 12.2 fF
xknee fb knee mid vdda sg13_lv_pmos w=0.5u l=20u ; 25 to 55 pA, 1:300 of the knee diode
xlimit1 mid limit chain1 vss sg13_lv_nmos w=0.5u l=5u ; 8 units in series, 1:64 of the limit diode, 245 to 250 pA
xlimit2 chain1 limit chain2 vss sg13_lv_nmos w=0.5u l=5u
xlimit3 chain2 limit chain3 vss sg13_lv_nmos w=0.5u l=5u
xlimit4 chain3 limit chain4 vss sg13_lv_nmos w=0.5u l=5u
xlimit5 chain4 limit chain5 vss sg13_lv_nmos w=0.5u l=5u
xlimit6 chain5 limit chain6 vss sg13_lv_nmos w=0.5u l=5u
xlimit7 chain6 limit chain7 vss sg13_lv_nmos w=0.5u l=5u
xlimit8 chain7 limit in vss sg13_lv_nmos w=0.5u l=5u

* RESET SWITCH
xresetn fb rst in vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size, little charge injection
xresetp fb rstb in vdda sg13_lv_pmos w=0.15u l=0.13u
xinvn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp rstb rst vdda vdda sg13_lv_pmos w=1u l=0.13u

* DISCHARGE REPLICA
* replica copies the DC level of in, limit sits one chain-unit Vgs above it
* and knee one PMOS Vsg below it.
xreplica replica replica vdda vdda sg13_lv_pmos w=2u l=1.5u ; input current density at 0.19 uA
xreplicacasc replica ncasc replicasink vss sg13_lv_nmos w=2u l=1u
xreplicasink replicasink nbias vss vss sg13_lv_nmos w=2u l=2u ; one unit
xlimitdiode limit limit replica vss sg13_lv_nmos w=4u l=5u ng=8 ; 8 chain units in parallel
xlimitsrc limit pbias vdda vdda sg13_lv_pmos w=2u l=40u ; 15 nA
xkneediode replica knee knee vdda sg13_lv_pmos w=12u l=1u ng=3
xkneesink knee nbias vss vss sg13_lv_nmos w=0.3u l=20u ; 10 nA

* FOLLOWER
xfollow vdda fb out vss sg13_lv_nmos w=16u l=1u ng=4 ; wide for a small Vgs, gain 0.85 with body effect
xfollowsink out nbias vss vss sg13_lv_nmos w=4u l=3.5u ng=2 ; 0.39 to 0.43 uA

* WIRE LOADS
xwirein in vss cparasitic c=20f
xwireout out vss cparasitic c=20f
.ends csa_core
