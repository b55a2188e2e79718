dipper-wake wake: flag time from sleep, then a hit-free run from a second sleep
.include channel.inc
.param quiet_mixed=1
.include wake.inc
.end
