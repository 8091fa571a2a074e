* the oscillator on ibias with out_i (oi) and out_q (oq) held by the sources Vi
* and Vq, for the admittance benches; the deck includes sizing/params.spice and
* gives cload, and the control block leaves the sweep's three currents (A) in
* sweep_low, sweep_mid and sweep_high
.param ibias = {ibias20_ua * 1u}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ib {ibias}
Xdut vdd 0 en ib oi oq qosc
Vi oi 0 dc 0.44 ac 0
Vq oq 0 dc 0.44 ac 0
Cli oi 0 {cload}
Clq oq 0 {cload}
Vlow low_node 0 {ibias_low_ua}
Vmid mid_node 0 {ibias20_ua}
Vhigh high_node 0 {ibias_high_ua}

.control
set num_threads=1
op
let value = v(low_node) * 1e-6
set sweep_low = $&value
let value = v(mid_node) * 1e-6
set sweep_mid = $&value
let value = v(high_node) * 1e-6
set sweep_high = $&value
.endc
