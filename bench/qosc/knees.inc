*ng_script
* the knees at one sweep point, from a deck that holds out_i on vcm through Vo and
* sets current, knee_fraction and vcm_v; out_i where the limiter carries the knee
* current, and the replicas' knees v(xlim.a) and v(xlim.s) where the cell has them
unset knee_replica_ok
let value = $knee_fraction * $current
set knee_current = $&value
let value = -$knee_current
set knee_negative = $&value

* replicas, on the operating point with out_i on vcm
op
let knee_replica_hi = -1
let knee_replica_lo = -1
let knee_replica_hi = v(xlim.a)
let knee_replica_lo = v(xlim.s)
if knee_replica_hi > 0 and knee_replica_lo > 0
  set knee_replica_ok = 1
  set knee_replica_hi = $&knee_replica_hi
  set knee_replica_lo = $&knee_replica_lo
else
  echo "knees: no replica nodes xlim.a and xlim.s in the limiter, no replica or diode centre figure"
end

* diode knees: a sweep of 10 mV steps finds the step of Vo that holds each knee,
* and one of 1 mV steps over that step places it; the limiter's current moves the
* vcm node, so Vo is read back rather than taken from out_i
dc Vo 0 0.3 10m
let knee_vo = v(oi) - v(vcm)
let knee_coarse = -1
meas dc knee_coarse find knee_vo when i(vo)=$knee_negative > /dev/null
let value = floor(knee_coarse * 100) / 100
set knee_from = $&value
let value = $knee_from + 0.011
set knee_to = $&value
let value = $knee_from - 0.001
set knee_from = $&value
dc Vo $knee_from $knee_to 1m
let knee_high = -1
meas dc knee_high find v(oi) when i(vo)=$knee_negative
set knee_high_v = $&knee_high
if $knee_high_v > 0
  let knee_hi_mv = (knee_high - $vcm_v) * 1000
  print knee_hi_mv
else
  echo "knees: the upper knee was not found in its sweep, no knee_hi_mv figure"
end

dc Vo -0.3 0 10m
let knee_vo = v(oi) - v(vcm)
let knee_coarse = -1
meas dc knee_coarse find knee_vo when i(vo)=$knee_current > /dev/null
let value = floor(knee_coarse * 100) / 100
set knee_from = $&value
let value = $knee_from + 0.011
set knee_to = $&value
let value = $knee_from - 0.001
set knee_from = $&value
dc Vo $knee_from $knee_to 1m
let knee_low = -1
meas dc knee_low find v(oi) when i(vo)=$knee_current
set knee_low_v = $&knee_low
if $knee_low_v > 0
  let knee_lo_mv = ($vcm_v - knee_low) * 1000
  print knee_lo_mv
else
  echo "knees: the lower knee was not found in its sweep, no knee_lo_mv figure"
end

* centre of the diodes' knees less the centre of the replicas
if $?knee_replica_ok
  if $knee_high_v > 0 and $knee_low_v > 0
    let replica_hi_mv = ($knee_replica_hi - $vcm_v) * 1000
    let replica_lo_mv = ($vcm_v - $knee_replica_lo) * 1000
    let diode_centre_signed_mv = (($knee_high_v + $knee_low_v) - ($knee_replica_hi + $knee_replica_lo)) / 2 * 1000
    let diode_centre_mv = abs(diode_centre_signed_mv)
    print replica_hi_mv replica_lo_mv diode_centre_signed_mv diode_centre_mv
  else
    echo "knees: no diode centre figure without both knees"
  end
end
