* the bias block with one transconductor on its lines, inn at 0.425 V and the
* output held there, for the 20 MHz bias search of bench/ota/search.inc; the
* deck gives en and fosc
.param ibias = 7.5u
.param cint = 1p

Vdd vdd 0 {vdd}
Ibias vdd ib {ibias}
Xbias vdd 0 en ib enb vbp vcp vcn bias

Vcm cm 0 0.425
Vin inp cm dc 0 ac 1
Vout out cm 0
Xgm vdd 0 inp cm out vbp vcp vcn ib ota

Vfosc fosc_node 0 {fosc}
Vcint cint_node 0 {cint*1e12}
