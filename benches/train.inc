* CHARGE TRAIN
* Eight equal charges 25.125 us apart land on eight clock phases.
.param step={electrons*1.602e-19/1e-14}
.param first=40u spacing=25.125u

vpd pd_src 0 pwl(0 {vddd} 0.47u {vddd} 0.48u 0)
vinj inj_src 0 pwl(0 0
+ {first} 0 {first+10n} {-step}
+ {first+spacing} {-step} {first+spacing+10n} {-2*step}
+ {first+2*spacing} {-2*step} {first+2*spacing+10n} {-3*step}
+ {first+3*spacing} {-3*step} {first+3*spacing+10n} {-4*step}
+ {first+4*spacing} {-4*step} {first+4*spacing+10n} {-5*step}
+ {first+5*spacing} {-5*step} {first+5*spacing+10n} {-6*step}
+ {first+6*spacing} {-6*step} {first+6*spacing+10n} {-7*step}
+ {first+7*spacing} {-7*step} {first+7*spacing+10n} {-8*step})

.options method=gear reltol=1e-4 abstol=1e-10
.control
set wr_singlescale
set wr_vecnames
save v(hit) v(xdut.xcore.inp) v(xdut.xcore.inn)
tran 20n 242u
let hit = v(hit)
let inp = v(xdut.xcore.inp)
let inn = v(xdut.xcore.inn)
wrdata flags.txt hit inp inn
rusage cputime
.endc
