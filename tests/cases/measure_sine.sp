* ideal sine pair at 20 MHz for bench/qosc/measure.inc
Bi out_i 0 V = @OFFSET_I@ + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time) + @H3@ * sin(6 * 3.141592653589793 * 20e6 * time)
Bq out_q 0 V = @OFFSET_Q@ + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time - (@LAG@) * 3.141592653589793 / 180)

.control
set num_threads=1
tran 0.075n 3u 0 0.075n
set meas_start = 10n
set meas_print = 1
source $ROOT/bench/qosc/measure.inc
.endc

.end
