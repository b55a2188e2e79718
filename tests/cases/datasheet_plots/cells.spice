* The cells of bench pulses
* coupling, extracted by Magic
.subckt coupling out base tap inp inn pre vdda vss
X13 inp out cap_cmim l=36.5u w=36.5u
Cw0 base inn 1.2933e-16
.ends coupling

* bias
.subckt bias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss
* HEADER
xheader vdda_gated pdb vdda vdda sg13_lv_pmos w=80u l=0.13u
.ends bias

* csa
.subckt csa_core gate in out rst pd nbias pbias ncasc pcasc vdda vss
xinput drain gate vss vss sg13_lv_nmos w=16u l=3u ng=4
.ends csa_core
.subckt csa in out rst pd nbias pbias ncasc pcasc vdda vss
xcore in in out rst pd nbias pbias ncasc pcasc vdda vss csa_core
.ends csa

* sg13g2_inv_1
.subckt sg13g2_inv_1 VDD VSS Y A
.ends sg13g2_inv_1
