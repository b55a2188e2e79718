.subckt level in out vss
xamp in out vss amp
.ends level
