leakage case: an include that is not there
.include nowhere.sp
.end
