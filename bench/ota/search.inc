* ibias search for benches of the transconductor, on the circuit of held.inc;
* leaves the bias found in ibias and its value in the variables ibias_found,
* target and fosc_mhz, or search_failed = 1
.control
op
let value = 2 * pi * v(fosc_node) * 1e6 * v(cint_node) * 1e-12
set target = $&value
let value = v(fosc_node)
set fosc_mhz = $&value

* search range, 0.2 uA up to 100 uA unless the deck sets search_ceiling
set bottom = 0.2e-6
set top = 100e-6
if $?search_ceiling
  set top = $search_ceiling
end
set search_failed = 1

* gm can peak and fall again below the ceiling, so 49 log-spaced points are
* scanned upwards and the first one at or above the target ends the scan
set above = 0
set index = 0
repeat 49
  if $above = 0
    let value = exp(ln($bottom) + $index * ln($top / $bottom) / 48)
    set point = $&value
    if $index = 48
      set point = $top
    end
    alter ibias = $point
    dc Vin -1m 1m 1m
    let slope = (i(vout)[2] - i(vout)[0]) / 2e-3
    if slope < $target
      set low = $point
      if $index = 0
        set peak = $&slope
        set peak_bias = $point
      end
      if slope > $peak
        set peak = $&slope
        set peak_bias = $point
      end
    else
      set above = 1
      set high = $point
      set first = $index
      set first_slope = $&slope
    end
    let value = $index + 1
    set index = $&value
  end
end

if $above = 0
  echo "error: no bias gives gm = $target S at fosc = $fosc_mhz MHz (gm peaks at $peak S at ibias = $peak_bias A, scanned up to $top A)"
end
if $above = 1
  if $first = 0
    echo "error: no bias gives gm = $target S at fosc = $fosc_mhz MHz (gm is already $first_slope S at ibias = $bottom A)"
  else
    * bisection in log ibias between the last point below and the first above
    repeat 20
      let value = sqrt($low * $high)
      set middle = $&value
      alter ibias = $middle
      dc Vin -1m 1m 1m
      let slope = (i(vout)[2] - i(vout)[0]) / 2e-3
      if slope < $target
        set low = $middle
      else
        set high = $middle
      end
    end
    let value = sqrt($low * $high)
    set ibias_found = $&value
    alter ibias = $ibias_found
    set search_failed = 0
  end
end
.endc
