* limiter rest conductance against ibias, for the oscillator's sizing
* one row per ibias: the slope of the limiter current at out_i = vcm
.param fosc = 20
Ven en 0 {vdd}
.include $ROOT/bench/qosc/held.inc
Xvcm vdd 0 en enb vbp vcm vhi vlo vcm
Vo oi vcm 0
Xlim vdd 0 en vbp vhi vlo oi limiter

.control
set num_threads=1
echo "columns: ibias_ua gl0_us"
foreach current 1e-6 1.5e-6 2e-6 3e-6 4e-6 6e-6 8e-6 12e-6 16e-6 24e-6 32e-6
  alter ibias = $current
  dc Vo -1m 1m 1m
  let value = (i(vo)[0] - i(vo)[2]) / (v(oi)[2] - v(oi)[0])
  set gl0 = $&value
  let value = $current * 1e6
  set ibias_ua = $&value
  let value = $gl0 * 1e6
  echo "row $ibias_ua $&value"
end
.endc

.end
