* ideal pair at 20 MHz with harmonics on both nodes, for the split of THD by order in bench/qosc/measure.inc
Bi out_i 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time) + @I2@ * sin(4 * 3.141592653589793 * 20e6 * time + 0.7) + @I3@ * sin(6 * 3.141592653589793 * 20e6 * time - 0.4) + @I4@ * sin(8 * 3.141592653589793 * 20e6 * time) + @I7@ * sin(14 * 3.141592653589793 * 20e6 * time + 1.1) + @I8@ * sin(16 * 3.141592653589793 * 20e6 * time) + @I9@ * sin(18 * 3.141592653589793 * 20e6 * time - 0.9)
Bq out_q 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time - 87 * 3.141592653589793 / 180) + @Q2@ * sin(4 * 3.141592653589793 * 20e6 * time - 1.3) + @Q3@ * sin(6 * 3.141592653589793 * 20e6 * time + 0.2)

.control
set num_threads=1
tran 0.075n 3u 0 0.075n
set meas_start = 10n
set meas_print = 1
source $ROOT/bench/qosc/measure.inc
.endc

.end
