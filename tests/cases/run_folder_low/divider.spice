* divider of ratio 0.25
.subckt divider in out vss
Rtop in out 3k
Rbottom out vss 1k
.ends
