* an ideal pair that bench/qosc/measure.inc measures, then changed by the case and measured again in the same session
.param amplitude = 0.2
.param frequency = 20e6
Bi out_i 0 V = 0.6 + amplitude * sin(2 * 3.141592653589793 * frequency * time)
Bq out_q 0 V = 0.6 - amplitude * cos(2 * 3.141592653589793 * frequency * time)

.control
set num_threads=1
tran 0.075n 3u 0 0.075n
set meas_start = 10n
source $ROOT/bench/qosc/measure.inc
echo "first call meas_ok is $meas_ok"
@CASE@
set meas_print = 1
source $ROOT/bench/qosc/measure.inc
echo "meas_ok is $meas_ok"
.endc

.end
