* ideal two-integrator loop at 20 MHz for bench/qosc/measure.inc
.param gm = {2 * 3.141592653589793 * 20e6 * 1e-12}

* excess epsilon, held back by a cubic term that limits out_i at 0.2 V
Vcm vcm 0 0.6
Ci out_i 0 1p
Cq out_q 0 1p
Ri out_i vcm 1g
Rq out_q vcm 1g
Bq 0 out_q I = {gm} * (v(out_i) - v(vcm))
Bi 0 out_i I = {gm} * ((@EPSILON@) * (v(out_i) - v(vcm)) * (1 - 33.333 * (v(out_i) - v(vcm)) * (v(out_i) - v(vcm))) - (v(out_q) - v(vcm)))
Bkick 0 out_i I = (time > 5n && time < 7n) ? 50u : 0

.control
set num_threads=1
tran 0.075n 3u 0 0.075n
set meas_start = 10n
set meas_print = 1
source $ROOT/bench/qosc/measure.inc
.endc

.end
