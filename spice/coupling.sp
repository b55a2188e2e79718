.subckt coupling out base tap inp inn pre vdda vss

* SIGNAL SIDE
xccouple inp out cap_cmim w=36.5u l=36.5u ; 2 pF, bottom plate on the driven side
xrsignal1 inp signal1 vss rhigh w=0.5u l=44u b=0 ; 130 kohm, eight in series for 1.05 Mohm, and the string adds 0.6 Mohm at the base tap
xrsignal2 signal1 signal2 vss rhigh w=0.5u l=44u b=0
xrsignal3 signal2 signal3 vss rhigh w=0.5u l=44u b=0
xrsignal4 signal3 signal4 vss rhigh w=0.5u l=44u b=0
xrsignal5 signal4 signal5 vss rhigh w=0.5u l=44u b=0
xrsignal6 signal5 signal6 vss rhigh w=0.5u l=44u b=0
xrsignal7 signal6 signal7 vss rhigh w=0.5u l=44u b=0
xrsignal8 signal7 base vss rhigh w=0.5u l=44u b=0

* REFERENCE SIDE
xcreference inn vss cap_cmim w=36.5u l=36.5u
xrreference1 inn reference1 vss rhigh w=0.5u l=44u b=0
xrreference2 reference1 reference2 vss rhigh w=0.5u l=44u b=0
xrreference3 reference2 reference3 vss rhigh w=0.5u l=44u b=0
xrreference4 reference3 reference4 vss rhigh w=0.5u l=44u b=0
xrreference5 reference4 reference5 vss rhigh w=0.5u l=44u b=0
xrreference6 reference5 reference6 vss rhigh w=0.5u l=44u b=0
xrreference7 reference6 reference7 vss rhigh w=0.5u l=44u b=0
xrreference8 reference7 tap vss rhigh w=0.5u l=44u b=0

* DUMMIES
* Rb and Rb' are drawn as one interleaved array with a dummy on vss at each end.
xrdummy1 vss vss vss rhigh w=0.5u l=44u b=0
xrdummy2 vss vss vss rhigh w=0.5u l=44u b=0

* PRECHARGE SWITCHES
* Only the PMOS conducts near 0.68 V at slow, so it sets the size. Both
* switches are the same to inject the same charge on inp and inn.
xmsignaln inp pre base vss sg13_lv_nmos w=0.5u l=0.13u
xmsignalp inp preb base vdda sg13_lv_pmos w=1u l=0.13u ; 15 kohm at slow
xmreferencen inn pre tap vss sg13_lv_nmos w=0.5u l=0.13u
xmreferencep inn preb tap vdda sg13_lv_pmos w=1u l=0.13u

* PRECHARGE INVERTER
xmprep preb pre vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmpren preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends coupling
