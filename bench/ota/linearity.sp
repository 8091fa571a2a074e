* transconductor gm against differential input, inn at vcm as in the oscillator
.include $ROOT/bench/ota/held.inc
.param amplitude = 0.1
Vamplitude amplitude_node 0 {amplitude}

.control
set num_threads=1
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 0
  op
  let value = v(amplitude_node)
  set amplitude = $&value

  * incremental gm, the slope over +-1 mV, at 0 and at +-amplitude
  let value = -$amplitude - 1e-3
  set start = $&value
  let value = $amplitude + 1e-3
  set stop = $&value
  dc Vin $start $stop 1e-3
  let points = length(i(vout))
  let middle = (points - 1) / 2
  let slope = (i(vout)[middle + 1] - i(vout)[middle - 1]) / 2e-3
  let slope_low = (i(vout)[2] - i(vout)[0]) / 2e-3
  let slope_high = (i(vout)[points - 1] - i(vout)[points - 3]) / 2e-3
  let gm0_us = slope * 1e6
  let drop_pos_pct = 100 * (1 - slope_high / slope)
  let drop_neg_pct = 100 * (1 - slope_low / slope)
  let drop_pct = max(abs(drop_pos_pct), abs(drop_neg_pct))
  print gm0_us
  print drop_pos_pct
  print drop_neg_pct
  print drop_pct
end
.endc

.end
