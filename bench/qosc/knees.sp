* the limiter's knees at the bottom, 20 MHz point and top of the sweep: each diode's
* knee against its replica's
.param fosc = 20
.include $ROOT/sizing/params.spice

Ven en 0 {vdd}
.include $ROOT/bench/qosc/held.inc
Xvcm vdd 0 en enb vbp vcm vhi vlo vcm
Xlim vdd 0 en vbp vhi vlo oi limiter
Vo oi vcm 0
Vknee knee_node 0 {knee_fraction}
Vlow low_node 0 {ibias_low_ua}
Vhigh high_node 0 {ibias_high_ua}

.control
set num_threads=1
set search_ceiling = 40e-6
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 1
  echo "error: no 20 MHz bias, so no knee figure"
  quit
end
op
let value = v(knee_node)
set knee_fraction = $&value
let value = v(low_node) * 1e-6
set ibias_low = $&value
let value = v(high_node) * 1e-6
set ibias_high = $&value

set point = 0
foreach current $ibias_low $ibias_found $ibias_high
  let point = $point + 1
  set point = $&point
  alter ibias = $current
  op
  let value = v(vcm)
  set vcm_v = $&value
  echo "point $point of 3, ibias $current A"
  source $ROOT/bench/qosc/knees.inc
end
.endc

.end
