leakage case: a deck with one supplied cell, one own level and one body file
.include amp.sp
.include level.sp
.include body.inc
.end
