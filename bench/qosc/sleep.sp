* supply current of the oscillator in sleep: en low and the host's ibias off, as an
* operating point; the outputs carry the bench loads and are held by the cell alone
.include $ROOT/sizing/params.spice

Vdd vdd 0 {vdd}
Ven en 0 0
Ibias vdd ib 0
Xdut vdd 0 en ib out_i out_q qosc
Cli out_i 0 {cload}
Clq out_q 0 {cload}

.control
set num_threads=1
op
let sleep_na = -i(vdd) * 1e9
print sleep_na
.endc
.end
