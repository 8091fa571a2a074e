* two runs of an ideal sine pair in one session, each measured by bench/qosc/measure.inc
.param harmonic = 0.004
.param lag = 87
Bi out_i 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time) + harmonic * sin(6 * 3.141592653589793 * 20e6 * time)
Bq out_q 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time - lag * 3.141592653589793 / 180)

.control
set num_threads=1
set meas_start = 10n
set meas_print = 1
foreach step 1 2
  if $step = 2
    alterparam harmonic = 0.008
    alterparam lag = 80
    reset
  end
  tran 0.075n 3u 0 0.075n
  source $ROOT/bench/qosc/measure.inc
end
.endc

.end
