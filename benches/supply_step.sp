dipper-wake supply_step: 10 mV steps of vdda on the preamplifier and core at code 7
.include ../spice/bias.sp
.include ../spice/csa.sp
.include ../spice/coupling.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/core.sp

xbias ibias pd rst nbias pbias ncasc pcasc ncomp vdda_gated vdda vss bias
xcsa in out rst pd nbias pbias ncasc pcasc vdda_gated vss csa
xcore out thr3 thr2 thr1 thr0 vref pre pd ncomp pbias comp vdda_gated vss core

* SUPPLY WITH STEPS
* The pin is fed through 1 ohm. The rail behind the header keeps only the
* decoupling drawn in bias. Up at 20 us and down at 60 us, 1 us edges.
.param vstep=10m
vvdda vdda_src 0 pwl(0 {vdd} 20u {vdd} 21u {vdd+vstep} 60u {vdd+vstep} 61u {vdd})
rvdda vdda_src vdda 1
vvss vss 0 0

* BENCH CURRENT
* The mirror diode sits on vdda here, not on a bench supply of its own, so the
* bench current stays 200 nA through the step as a reference on the chip would.
iref bench_gate 0 200n
xbench_diode bench_gate bench_gate vdda vdda sg13_lv_pmos w=4u l=4u
xbench_out ibias bench_gate vdda vdda sg13_lv_pmos w=4u l=4u

* REFERENCE, CODE 7 AND CONTROLS
vvref vref_src 0 0.75
rvref vref_src vref 1k
vthr_high thr_high 0 {vddd}
rthr3 thr3 vss 10k
rthr2 thr_high thr2 10k
rthr1 thr_high thr1 10k
rthr0 thr_high thr0 10k
rpd pd vss 10k
rrst rst vss 10k
rpre pre vss 10k
xwirecomp comp vss cparasitic c=20f ; the line to the sequencer
ccomp comp vss 3f

* DETECTOR ON VSS AND ONE 1500 E CHARGE AT 100 US
* The charge gives the signal per electron at inp in the same run.
.param charge={1500*1.602e-19/1e-14}
cdet in vss 2p
vinj inj_src 0 pwl(0 0 100u 0 100.01u {-charge})
rinj inj_src inj 1k
cinj inj in 10f

* KLU: a quarter of the default solver's run time, with every figure the same
* to five digits at typ, slow and fast. Transient only: .noise and the offset
* bench's DC sweep keep the default solver.
.options method=gear reltol=1e-4 abstol=1e-10 klu
.control
save v(comp) v(xcore.inp) v(xcore.inn) v(vdda_gated)
tran 20n 120u
let input = v(xcore.inp) - v(xcore.inn)
let swing = v(comp) / v(vdda_gated)

* COMP PULSES
let high = swing gt 0.5
let index = 1
let count = 0
while index lt length(high)
  if high[index] gt high[index - 1]
    let count = count + 1
  end
  let index = index + 1
end
let pulses = count

* STEP RESPONSE AT THE COMPARATOR INPUT
meas tran before_up find input at=19.9u
meas tran top_up max input from=20u to=59.9u
meas tran bottom_up min input from=20u to=59.9u
meas tran before_down find input at=59.9u
meas tran top_down max input from=60u to=99.9u
meas tran bottom_down min input from=60u to=99.9u
let up = max(top_up - before_up, before_up - bottom_up)
let down = max(top_down - before_down, before_down - bottom_down)
let peak_mv = 1e3 * max(up, down)

* SIGNAL PER ELECTRON
meas tran resting find input at=99.9u
meas tran peak max input from=100u to=120u
let uv_per_e = 1e6 * (peak - resting) / 1500
let charge_e_per_mv = 1e3 * peak_mv / uv_per_e / (1e3 * 10m)
print pulses peak_mv uv_per_e charge_e_per_mv
.endc
.end
