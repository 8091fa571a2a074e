* transconductor gm at the bias of an oscillator at fosc with cint at each node
.include $ROOT/bench/ota/held.inc

.control
set num_threads=1
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 0
  * slope of the output current around vcm
  dc Vin -1m 1m 1m
  let value = (i(vout)[2] - i(vout)[0]) / 2e-3 * 1e6
  set gm_us = $&value

  * independent small-signal run at 1 kHz
  ac lin 1 1k 1k
  let value = real(i(vout)) * 1e6
  set gm_ac_us = $&value

  * supply at the bias, bias branches included
  op
  let value = -i(vdd) * 1e6
  set supply_ua = $&value

  * offset: input at which the held output takes no current
  dc Vin -50m 50m 0.1m
  meas dc vos when i(vout)=0
  let offset_mv = vos * 1e3

  let fosc_mhz = $fosc_mhz
  let ibias_ua = $ibias_found * 1e6
  let supply_ua = $supply_ua
  let gm_us = $gm_us
  let gm_ac_us = $gm_ac_us
  let gm_error_pct = 100 * abs(gm_us - gm_ac_us) / abs(gm_ac_us)
  print fosc_mhz
  print ibias_ua
  print supply_ua
  print gm_us
  print gm_ac_us
  print gm_error_pct
  print offset_mv
end
.endc

.end
