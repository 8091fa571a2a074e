* the same question for a run under signoff: one sample across reset and alterparam
.param vcm_spare = 0
Vdd vdd 0 {vdd}
Itail vdd s 25u
Vcm cm 0 0.425
Vid ga cm 0
Vgb gb cm 0
Vda da 0 0.3
Vdb db 0 0.3
Xdut ga gb da db s s diffpair_pfet_w4_l0p35_f4
.control
set num_threads=1
op
let first_na = (i(vda) - i(vdb)) * 1e9
print first_na
reset
op
let second_na = (i(vda) - i(vdb)) * 1e9
print second_na
alterparam vcm_spare = 1
reset
op
let third_na = (i(vda) - i(vdb)) * 1e9
print third_na
.endc
.end
