* pair offset: extracted pfet pair of the transconductor, drains held at the folding level
* offset = v(ga) - v(gb) at which both drain currents are equal

.param vcm = 0.425
.param vdrain = 0.3
.param itail = 25u

Vdd vdd 0 {vdd}
Itail vdd s {itail}
Vcm cm 0 {vcm}
Vid ga cm 0
Vgb gb cm 0
Vda da 0 {vdrain}
Vdb db 0 {vdrain}

* own n-well tied to the common source
Xdut ga gb da db s s diffpair_pfet_w4_l0p35_f4

.control
set num_threads=1
dc Vid -20m 20m 20u
let imbalance = i(vda) - i(vdb)
meas dc vos when imbalance=0
let offset_signed_uv = vos * 1e6
let offset_uv = abs(vos) * 1e6
print offset_uv
print offset_signed_uv
.endc

.end
