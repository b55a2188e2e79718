dipper-wake model: single hits on the Verilog-A channel, threshold bisected on charge
.control
pre_osdi @OSDI@
.endc

.model channel dipper_wake_channel @PARAMETERS@

* DETECTOR AND INJECTION
* As on the transistor bench: 2 pF detector, 10 fF through 1 kohm.
cdet in 0 2p
rinj inj_src inj 1k
cinj inj in 10f
vinj inj_src 0 pwl(0 0 @HIT@ 0)
nchannel in comp 0 channel

.control
save v(comp)
@BISECTION@
.endc
.end
