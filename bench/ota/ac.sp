* transconductor output resistance, dc gain and phase pole at the bias of fosc
.include $ROOT/bench/ota/held.inc

.control
set num_threads=1
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 0
  dc Vin -1m 1m 1m
  let value = (i(vout)[2] - i(vout)[0]) / 2e-3
  set gm = $&value

  * output conductance: the output current falls as the held output rises
  dc Vout -10m 10m 10m
  let value = -(i(vout)[2] - i(vout)[0]) / 20e-3
  set g0 = $&value

  * lag of the output current behind the input at fosc, as a single pole at fz
  let value = $fosc_mhz * 1e6
  set frequency = $&value
  ac lin 1 $frequency $frequency
  let value = -ph(i(vout))
  set lag = $&value

  let ro_kohm = 1e-3 / $g0
  let gain_db = 20 * log10($gm / $g0)
  let lag_deg = $lag * 180 / pi
  print ro_kohm
  print gain_db
  print lag_deg
  if $lag > 0
    let fz_mhz = $fosc_mhz / tan($lag)
    print fz_mhz
  else
    echo "error: the output current does not lag the input at $fosc_mhz MHz, so no pole is found"
  end
end
.endc

.end
