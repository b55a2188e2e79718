leakage case: an include that mixes a supplied cell with an own one
.include mixed.sp
.end
