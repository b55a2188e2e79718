csa loop gain with detector and follower load
.param reset=0
.include loop.inc
.end
