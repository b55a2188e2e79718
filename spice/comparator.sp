.subckt comparator inp inn comp pd nbias pbias vdda vss

* TAIL
* A single 4u/2u carries 0.55 to 0.9 uA as its drain rises from 0.3 to 1.3 V,
* so each current source is a self-cascode of the unit gate, flat at 0.41 to
* 0.44 uA over the corners.
xmtail tail nbias tailfoot vss sg13_lv_nmos w=4u l=2u
xmtailfoot tailfoot nbias vss vss sg13_lv_nmos w=8u l=2u ; drawn as two 4u units, as is the sink's foot

* INPUT PAIR
* Each side is drawn as four 6u/5u units, abba abba between dummies, so that
* both sides share one centroid.
xminp mirror inp tail vss sg13_lv_nmos w=24u l=5u ng=4 ; 120 um2, 0.36 mV sigma each
xminn first inn tail vss sg13_lv_nmos w=24u l=5u ng=4

* MIRROR LOAD
* W/L of one keeps the pair out of triode at slow, and the large area keeps
* the mirror share of the offset near 0.2 mV.
* Each side is drawn as two 6u/12u units, abba between dummies.
xmdiode mirror mirror vdda vdda sg13_lv_pmos w=12u l=12u ng=2 ; 144 um2
xmload first mirror vdda vdda sg13_lv_pmos w=12u l=12u ng=2

* GAIN STAGE
* The gate on first is kept small, because first swings several hundred mV
* while the input sits below threshold and must slew back with a few tens of nA.
xmgain second first vdda vdda sg13_lv_pmos w=2u l=1u ; twice the mirror W/L for 400 nA at balance
xmsink second nbias sinkfoot vss sg13_lv_nmos w=4u l=2u ; 0.43 uA
xmsinkfoot sinkfoot nbias vss vss sg13_lv_nmos w=8u l=2u

* OUTPUT INVERTER
* The NMOS leg is current-limited, because through current from the slowly
* slewing second dipped vdda_gated and made the comparator chatter at fast.
xmoutp comp second vdda vdda sg13_lv_pmos w=1u l=0.13u
xmoutn comp second outfoot vss sg13_lv_nmos w=0.5u l=0.13u
xmoutsink outfoot nbias vss vss sg13_lv_nmos w=2u l=2u ; unit NMOS, through current under 0.5 uA, no static current

* POWER-DOWN CLAMP
xmclamp comp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds comp low while the rail is off

.ends comparator
