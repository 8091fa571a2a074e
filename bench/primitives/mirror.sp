* mirror ratio: extracted pfet 1:1 top mirror (drawn ratio 1) of the transconductor, output held at the input's voltage

.param iin = 10u

Vdd vdd 0 {vdd}
Iin din 0 {iin}
Eout held 0 din 0 1
Vout dout held 0

* diode connection made here, as in the transconductor
Xdut din din dout vdd vdd mirror_pfet_w2_l0p5_u2_r1x1

.control
set num_threads=1
op
let drawn_ratio = 1
let ratio_signed_pct = (i(vout) / (@iin[dc] * drawn_ratio) - 1) * 100
let ratio_error_pct = abs(ratio_signed_pct)
print ratio_error_pct
print ratio_signed_pct
.endc

.end
