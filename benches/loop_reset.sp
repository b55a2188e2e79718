csa loop gain with rst held high, detector and follower load
.param reset=1
.include loop.inc
.end
