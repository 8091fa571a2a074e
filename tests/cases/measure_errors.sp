* inputs that bench/qosc/measure.inc must refuse
Bi out_i 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time)
@Q_SOURCE@

.control
set num_threads=1
tran 0.075n 3u 0 0.075n
set meas_start = 10n
source $ROOT/bench/qosc/measure.inc
echo "first call meas_ok is $meas_ok"
@CASE@
set meas_print = 1
source $ROOT/bench/qosc/measure.inc
if $?meas_freq_mhz
  echo "stale frequency of the call before"
end
echo "meas_ok is $meas_ok"
.endc

.end
