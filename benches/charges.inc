* CHARGE TRAIN
* Eight equal charges 25.125 us apart land on eight clock phases.
.param step={electrons*1.602e-19/1e-14}
.param first=40u spacing=25.125u

vinj inj_src 0 pwl(0 0
+ {first} 0 {first+10n} {-step}
+ {first+spacing} {-step} {first+spacing+10n} {-2*step}
+ {first+2*spacing} {-2*step} {first+2*spacing+10n} {-3*step}
+ {first+3*spacing} {-3*step} {first+3*spacing+10n} {-4*step}
+ {first+4*spacing} {-4*step} {first+4*spacing+10n} {-5*step}
+ {first+5*spacing} {-5*step} {first+5*spacing+10n} {-6*step}
+ {first+6*spacing} {-6*step} {first+6*spacing+10n} {-7*step}
+ {first+7*spacing} {-7*step} {first+7*spacing+10n} {-8*step})
