* stand-in oscillator for bench/qosc/sleep.sp: @R@ ohm from vdd to vss and 1 Gohm
* from vdd to each output, whatever en and ibias do
.subckt qosc vdd vss en ibias out_i out_q
Rleak vdd vss @R@
Ri vdd out_i 1g
Rq vdd out_q 1g
Ren en vss 1g
Rib ibias vss 1g
.ends
