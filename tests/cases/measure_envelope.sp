* sine of a chosen envelope and phase for bench/qosc/measure.inc
Bi out_i 0 V = 0.6 + (@ENVELOPE@) * sin(@PHASE@)
Bq out_q 0 V = 0.6 - (@ENVELOPE@) * cos(@PHASE@)

.control
set num_threads=1
tran 0.075n 3u 0 0.075n
set meas_start = 10n
set meas_print = 1
source $ROOT/bench/qosc/measure.inc
.endc

.end
