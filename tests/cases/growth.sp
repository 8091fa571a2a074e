* small start of the oscillator at the tt 20 MHz bias: a 2 fC kick on out_i from the
* running operating point, and the growth rate of the envelope before the limiter
.include $ROOT/sizing/params.spice
.param ibias = {ibias20_ua * 1u}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ib {ibias}
Xdut vdd 0 en ib out_i out_q qosc
Cli out_i 0 50f
Clq out_q 0 50f
Ikick 0 out_i pwl(0 0 50n 0 50.1n 2u 51n 2u 51.1n 0)
.control
set num_threads=1
tran 0.1n 0.4u 0 0.1n
meas tran early_high max v(out_i) from=150n to=200n
meas tran early_low min v(out_i) from=150n to=200n
meas tran late_high max v(out_i) from=300n to=350n
meas tran late_low min v(out_i) from=300n to=350n
let growth_sigma = ln((late_high - late_low) / (early_high - early_low)) / 150n
let late_mvpp = (late_high - late_low) * 1000
print growth_sigma late_mvpp
.endc
.end
