* ideal sine pair and a 100 uA load on vdd for bench/qosc/measure.inc
Vdd vdd 0 1.2
Rload vdd 0 12k
Bi out_i 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time)
Bq out_q 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time - 3.141592653589793 / 2)

.control
set num_threads=1
tran 0.075n 3u 0 0.075n
set meas_start = 10n
set meas_print = 1
set meas_supply = vdd
source $ROOT/bench/qosc/measure.inc
unset meas_supply
source $ROOT/bench/qosc/measure.inc
.endc

.end
