* the transconductor on its bias cell, inn at vcm, input Vin on inp against vcm,
* output held at vcm with its current read through Vout; fosc (MHz) and cint
* are read back in the control blocks through their own nodes
.param vcm = 0.425
.param cint = 1p
.param ibias = 7.5u

Vdd vdd 0 {vdd}
Ibias vdd ib {ibias}
Xbias vdd 0 ib vbp vcp vcn vbn ota_bias

Vcm cm 0 {vcm}
Vin inp cm dc 0 ac 1
Vout out cm 0
Xdut vdd 0 inp cm out vbp vcp vcn vbn ota

Vfosc fosc_node 0 {fosc}
Vcint cint_node 0 {cint*1e12}
