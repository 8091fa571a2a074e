* divider of its cell file, for two runs of one deck at one corner
Vin in 0 1
Xdivider in out 0 divider

.control
set num_threads=1
op
let ratio = v(out)
print ratio
.endc

.end
