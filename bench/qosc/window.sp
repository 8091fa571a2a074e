* the VCM window's upper bound: input common mode at which a transconductor on the bias block loses 10 % of its gm at the top of the sweep
* vcm_high_mv: the common mode above 0.425 V at which gm has fallen by 10 %, with the output held at the common mode
.param fosc = 20
.include $ROOT/sizing/params.spice
Ven en 0 {vdd}
.include $ROOT/bench/qosc/held.inc
Vhigh high_node 0 {ibias_high_ua}

.control
set num_threads=1
op
let value = v(high_node) * 1e-6
alter ibias = $&value

* common mode from 0.2 to 0.7 V in 5 mV steps, at inputs of -1 and +1 mV
dc Vcm 0.2 0.7 5m Vin -1m 1m 2m
let points = length(i(vout)) / 2
let center = 45
let gm_cm = (i(vout)[points, 2 * points - 1] - i(vout)[0, points - 1]) / 2e-3
let floor = 0.9 * gm_cm[center]
let index = center
while index < points - 1
  if gm_cm[index + 1] < floor
    break
  end
  let index = index + 1
end
if index = points - 1
  echo "note: gm holds up to the end of the sweep at 0.7 V"
else
  let vcm_high_mv = 200 + 5 * index
  print vcm_high_mv
end
.endc

.end
