* transconductor in sleep: pmos bias lines at vdd, nmos bias lines at vss, inputs at vdd
* sleep_out_high_na: supply with the output held at vdd (the design's sleep state)
* sleep_out_low_na: supply with the output held at vss (the state that the design avoids)
Vdd vdd 0 {vdd}
Vbp vbp 0 {vdd}
Vcp vcp 0 {vdd}
Vcn vcn 0 0
Vbn vbn 0 0
Vinp inp 0 {vdd}
Vinn inn 0 {vdd}
Vout out 0 {vdd}
Xdut vdd 0 inp inn out vbp vcp vcn vbn ota

.control
set num_threads=1
op
let sleep_out_high_na = (-i(vdd) - i(vout)) * 1e9
print sleep_out_high_na
alter vout = 0
op
let sleep_out_low_na = -i(vdd) * 1e9
print sleep_out_low_na
.endc

.end
