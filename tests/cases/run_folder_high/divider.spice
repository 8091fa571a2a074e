* divider of ratio 0.75
.subckt divider in out vss
Rtop in out 1k
Rbottom out vss 3k
.ends
