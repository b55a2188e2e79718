* CODE 9, THE CODE NEAREST 3000 E
vthr_high thr_high 0 {vddd}
rthr3 thr_high thr3 10k
rthr2 thr2 vss 10k
rthr1 thr1 vss 10k
rthr0 thr_high thr0 10k
