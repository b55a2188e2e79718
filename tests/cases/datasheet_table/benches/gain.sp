small gain deck
.include gain.inc
.end
