* ideal I node with stand-ins of the limiter's knee nodes at xdut.xlim.a and xdut.xlim.s, for
* the knee centre of bench/qosc/measure.inc; the upper knee settles from 50 mV high with a
* time constant of 200 ns, and both carry ripple of whole periods
.subckt knees
Ba a 0 V = @UPPER@ + 0.05 * exp(-time / 200e-9) + 0.01 * sin(4 * 3.141592653589793 * 20e6 * time)
Bs s 0 V = @LOWER@ + 0.02 * cos(2 * 3.141592653589793 * 20e6 * time + 0.3)
.ends
.subckt loop
Xlim knees
.ends
Xdut loop
Bi out_i 0 V = @OFFSET@ + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time) + 0.01 * sin(4 * 3.141592653589793 * 20e6 * time + 0.5)
Bq out_q 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time - 87 * 3.141592653589793 / 180)

.control
set num_threads=1
tran 0.075n 3u 0 0.075n
set meas_start = 10n
set meas_print = 1
set meas_knees = @KNEES@
source $ROOT/bench/qosc/measure.inc
.endc

.end
