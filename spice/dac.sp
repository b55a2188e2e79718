.subckt dac thr3 thr2 thr1 thr0 vref base tap pd vdda vss

* STRING SWITCH
* The switch is placed at the top, with its well on vref and its gate on pd,
* because a string left at vref in power-down forward-biases the multiplexer
* PMOS drains into the collapsed rail and feeds it from vref.
xmswitch head pd vref vref sg13_lv_pmos w=2u l=0.13u ; 3 kohm at slow, far below Ru

* TOP SECTION
* Every resistor of the string has one width. The 16 threshold steps are equal
* units, so each step is a fixed ratio of vref. The top and bottom sections are
* bars of about 5 units, which keeps the string to 79 resistors for simulation
* time. Their fewer contact ends raise the string current, and so the step, by
* under 1 %.
xrtop1 head top1 vss rhigh w=1u l=76.5u b=0 ; 5 units
xrtop2 top1 top2 vss rhigh w=1u l=76.5u b=0
xrtop3 top2 step16 vss rhigh w=1u l=76.5u b=0

* THRESHOLD STEPS
xrstep16 step16 step15 vss rhigh w=1u l=15.3u b=0 ; 22.8 kohm unit, 1.5 % sigma
xrstep15 step15 step14 vss rhigh w=1u l=15.3u b=0
xrstep14 step14 step13 vss rhigh w=1u l=15.3u b=0
xrstep13 step13 step12 vss rhigh w=1u l=15.3u b=0
xrstep12 step12 step11 vss rhigh w=1u l=15.3u b=0
xrstep11 step11 step10 vss rhigh w=1u l=15.3u b=0
xrstep10 step10 step9 vss rhigh w=1u l=15.3u b=0
xrstep9 step9 step8 vss rhigh w=1u l=15.3u b=0
xrstep8 step8 step7 vss rhigh w=1u l=15.3u b=0
xrstep7 step7 step6 vss rhigh w=1u l=15.3u b=0
xrstep6 step6 step5 vss rhigh w=1u l=15.3u b=0
xrstep5 step5 step4 vss rhigh w=1u l=15.3u b=0
xrstep4 step4 step3 vss rhigh w=1u l=15.3u b=0
xrstep3 step3 step2 vss rhigh w=1u l=15.3u b=0
xrstep2 step2 step1 vss rhigh w=1u l=15.3u b=0
xrstep1 step1 base vss rhigh w=1u l=15.3u b=0

* BOTTOM SECTION
* Sixty bars of nearly the top section's length hold the 299 units, so both
* long sections fold into one array of like bars.
xrbottom60 base bottom59 vss rhigh w=1u l=76.245u b=0 ; 299 units in all
xrbottom59 bottom59 bottom58 vss rhigh w=1u l=76.245u b=0
xrbottom58 bottom58 bottom57 vss rhigh w=1u l=76.245u b=0
xrbottom57 bottom57 bottom56 vss rhigh w=1u l=76.245u b=0
xrbottom56 bottom56 bottom55 vss rhigh w=1u l=76.245u b=0
xrbottom55 bottom55 bottom54 vss rhigh w=1u l=76.245u b=0
xrbottom54 bottom54 bottom53 vss rhigh w=1u l=76.245u b=0
xrbottom53 bottom53 bottom52 vss rhigh w=1u l=76.245u b=0
xrbottom52 bottom52 bottom51 vss rhigh w=1u l=76.245u b=0
xrbottom51 bottom51 bottom50 vss rhigh w=1u l=76.245u b=0
xrbottom50 bottom50 bottom49 vss rhigh w=1u l=76.245u b=0
xrbottom49 bottom49 bottom48 vss rhigh w=1u l=76.245u b=0
xrbottom48 bottom48 bottom47 vss rhigh w=1u l=76.245u b=0
xrbottom47 bottom47 bottom46 vss rhigh w=1u l=76.245u b=0
xrbottom46 bottom46 bottom45 vss rhigh w=1u l=76.245u b=0
xrbottom45 bottom45 bottom44 vss rhigh w=1u l=76.245u b=0
xrbottom44 bottom44 bottom43 vss rhigh w=1u l=76.245u b=0
xrbottom43 bottom43 bottom42 vss rhigh w=1u l=76.245u b=0
xrbottom42 bottom42 bottom41 vss rhigh w=1u l=76.245u b=0
xrbottom41 bottom41 bottom40 vss rhigh w=1u l=76.245u b=0
xrbottom40 bottom40 bottom39 vss rhigh w=1u l=76.245u b=0
xrbottom39 bottom39 bottom38 vss rhigh w=1u l=76.245u b=0
xrbottom38 bottom38 bottom37 vss rhigh w=1u l=76.245u b=0
xrbottom37 bottom37 bottom36 vss rhigh w=1u l=76.245u b=0
xrbottom36 bottom36 bottom35 vss rhigh w=1u l=76.245u b=0
xrbottom35 bottom35 bottom34 vss rhigh w=1u l=76.245u b=0
xrbottom34 bottom34 bottom33 vss rhigh w=1u l=76.245u b=0
xrbottom33 bottom33 bottom32 vss rhigh w=1u l=76.245u b=0
xrbottom32 bottom32 bottom31 vss rhigh w=1u l=76.245u b=0
xrbottom31 bottom31 bottom30 vss rhigh w=1u l=76.245u b=0
xrbottom30 bottom30 bottom29 vss rhigh w=1u l=76.245u b=0
xrbottom29 bottom29 bottom28 vss rhigh w=1u l=76.245u b=0
xrbottom28 bottom28 bottom27 vss rhigh w=1u l=76.245u b=0
xrbottom27 bottom27 bottom26 vss rhigh w=1u l=76.245u b=0
xrbottom26 bottom26 bottom25 vss rhigh w=1u l=76.245u b=0
xrbottom25 bottom25 bottom24 vss rhigh w=1u l=76.245u b=0
xrbottom24 bottom24 bottom23 vss rhigh w=1u l=76.245u b=0
xrbottom23 bottom23 bottom22 vss rhigh w=1u l=76.245u b=0
xrbottom22 bottom22 bottom21 vss rhigh w=1u l=76.245u b=0
xrbottom21 bottom21 bottom20 vss rhigh w=1u l=76.245u b=0
xrbottom20 bottom20 bottom19 vss rhigh w=1u l=76.245u b=0
xrbottom19 bottom19 bottom18 vss rhigh w=1u l=76.245u b=0
xrbottom18 bottom18 bottom17 vss rhigh w=1u l=76.245u b=0
xrbottom17 bottom17 bottom16 vss rhigh w=1u l=76.245u b=0
xrbottom16 bottom16 bottom15 vss rhigh w=1u l=76.245u b=0
xrbottom15 bottom15 bottom14 vss rhigh w=1u l=76.245u b=0
xrbottom14 bottom14 bottom13 vss rhigh w=1u l=76.245u b=0
xrbottom13 bottom13 bottom12 vss rhigh w=1u l=76.245u b=0
xrbottom12 bottom12 bottom11 vss rhigh w=1u l=76.245u b=0
xrbottom11 bottom11 bottom10 vss rhigh w=1u l=76.245u b=0
xrbottom10 bottom10 bottom9 vss rhigh w=1u l=76.245u b=0
xrbottom9 bottom9 bottom8 vss rhigh w=1u l=76.245u b=0
xrbottom8 bottom8 bottom7 vss rhigh w=1u l=76.245u b=0
xrbottom7 bottom7 bottom6 vss rhigh w=1u l=76.245u b=0
xrbottom6 bottom6 bottom5 vss rhigh w=1u l=76.245u b=0
xrbottom5 bottom5 bottom4 vss rhigh w=1u l=76.245u b=0
xrbottom4 bottom4 bottom3 vss rhigh w=1u l=76.245u b=0
xrbottom3 bottom3 bottom2 vss rhigh w=1u l=76.245u b=0
xrbottom2 bottom2 bottom1 vss rhigh w=1u l=76.245u b=0
xrbottom1 bottom1 vss vss rhigh w=1u l=76.245u b=0

* DUMMIES
* Each array ends in a dummy on vss at both ends.
xrdummy1 vss vss vss rhigh w=1u l=76.5u b=0
xrdummy2 vss vss vss rhigh w=1u l=76.5u b=0
xrdummy3 vss vss vss rhigh w=1u l=15.3u b=0
xrdummy4 vss vss vss rhigh w=1u l=15.3u b=0

* SELECT INVERTERS
xmselp0 thr0b thr0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmseln0 thr0b thr0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmselp1 thr1b thr1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmseln1 thr1b thr1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmselp2 thr2b thr2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmseln2 thr2b thr2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmselp3 thr3b thr3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmseln3 thr3b thr3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* MULTIPLEXER
* The multiplexer is kept apart from the string, which is shared between
* channels. Code n selects step n+1. Only the PMOS conducts at slow, so it
* sets the size.

* BIT 0
xmn0_0a step1 thr0b level0_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_0a step1 thr0 level0_0 vdda sg13_lv_pmos w=1u l=0.13u ; 12.5 kohm at slow, 50 kohm for the path
xmn0_0b step2 thr0 level0_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_0b step2 thr0b level0_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_1a step3 thr0b level0_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_1a step3 thr0 level0_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_1b step4 thr0 level0_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_1b step4 thr0b level0_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_2a step5 thr0b level0_2 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_2a step5 thr0 level0_2 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_2b step6 thr0 level0_2 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_2b step6 thr0b level0_2 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_3a step7 thr0b level0_3 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_3a step7 thr0 level0_3 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_3b step8 thr0 level0_3 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_3b step8 thr0b level0_3 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_4a step9 thr0b level0_4 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_4a step9 thr0 level0_4 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_4b step10 thr0 level0_4 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_4b step10 thr0b level0_4 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_5a step11 thr0b level0_5 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_5a step11 thr0 level0_5 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_5b step12 thr0 level0_5 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_5b step12 thr0b level0_5 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_6a step13 thr0b level0_6 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_6a step13 thr0 level0_6 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_6b step14 thr0 level0_6 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_6b step14 thr0b level0_6 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_7a step15 thr0b level0_7 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_7a step15 thr0 level0_7 vdda sg13_lv_pmos w=1u l=0.13u
xmn0_7b step16 thr0 level0_7 vss sg13_lv_nmos w=0.5u l=0.13u
xmp0_7b step16 thr0b level0_7 vdda sg13_lv_pmos w=1u l=0.13u

* BIT 1
xmn1_0a level0_0 thr1b level1_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_0a level0_0 thr1 level1_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_0b level0_1 thr1 level1_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_0b level0_1 thr1b level1_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_1a level0_2 thr1b level1_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_1a level0_2 thr1 level1_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_1b level0_3 thr1 level1_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_1b level0_3 thr1b level1_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_2a level0_4 thr1b level1_2 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_2a level0_4 thr1 level1_2 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_2b level0_5 thr1 level1_2 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_2b level0_5 thr1b level1_2 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_3a level0_6 thr1b level1_3 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_3a level0_6 thr1 level1_3 vdda sg13_lv_pmos w=1u l=0.13u
xmn1_3b level0_7 thr1 level1_3 vss sg13_lv_nmos w=0.5u l=0.13u
xmp1_3b level0_7 thr1b level1_3 vdda sg13_lv_pmos w=1u l=0.13u

* BIT 2
xmn2_0a level1_0 thr2b level2_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp2_0a level1_0 thr2 level2_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn2_0b level1_1 thr2 level2_0 vss sg13_lv_nmos w=0.5u l=0.13u
xmp2_0b level1_1 thr2b level2_0 vdda sg13_lv_pmos w=1u l=0.13u
xmn2_1a level1_2 thr2b level2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp2_1a level1_2 thr2 level2_1 vdda sg13_lv_pmos w=1u l=0.13u
xmn2_1b level1_3 thr2 level2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xmp2_1b level1_3 thr2b level2_1 vdda sg13_lv_pmos w=1u l=0.13u

* BIT 3
xmn3_0a level2_0 thr3b tap vss sg13_lv_nmos w=0.5u l=0.13u
xmp3_0a level2_0 thr3 tap vdda sg13_lv_pmos w=1u l=0.13u
xmn3_0b level2_1 thr3 tap vss sg13_lv_nmos w=0.5u l=0.13u
xmp3_0b level2_1 thr3b tap vdda sg13_lv_pmos w=1u l=0.13u

.ends dac
