* ibias search for benches of the transconductor, on the circuit of held.inc;
* leaves the bias found in ibias and its value in the variables ibias_found,
* target and fosc_mhz, or search_failed = 1
.control
op
let value = 2 * pi * v(fosc_node) * 1e6 * v(cint_node) * 1e-12
set target = $&value
let value = v(fosc_node)
set fosc_mhz = $&value

* gm rises with ibias: bisection in log ibias between 0.2 uA and the ceiling,
* 100 uA unless the deck sets search_ceiling
set low = 0.2e-6
set high = 100e-6
if $?search_ceiling
  set high = $search_ceiling
end
alter ibias = $high
dc Vin -1m 1m 1m
let slope = (i(vout)[2] - i(vout)[0]) / 2e-3
set search_failed = 0
if slope < $target
  echo "error: no bias gives gm = $target S at fosc = $fosc_mhz MHz (gm is $&slope S at ibias = $high A)"
  set search_failed = 1
end
if $search_failed = 0
  repeat 24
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
end
.endc
