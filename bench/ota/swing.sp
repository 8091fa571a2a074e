* transconductor output swing at the bias of fosc
* swing_mvpp: width of the output range around vcm in which, with the output held
* at each voltage, gm stays within 10 % of its value at vcm and the output
* conductance stays below twice its value at vcm
.include $ROOT/bench/ota/held.inc

.control
set num_threads=1
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 0
  * output from vcm - 0.4 V to vcm + 0.8 V in 5 mV steps, at inputs of -1 and +1 mV
  dc Vout -0.4 0.8 5m Vin -1m 1m 2m
  let points = length(i(vout)) / 2
  let center = 80
  let low_side = i(vout)[0, points - 1]
  let high_side = i(vout)[points, 2 * points - 1]
  let gm_out = (high_side - low_side) / 2e-3
  let gm_floor = 0.9 * gm_out[center]

  * output conductance by central differences, index k of g0 at sweep point k + 1
  let mean_side = (high_side + low_side) / 2
  let g0 = -(mean_side[2, points - 1] - mean_side[0, points - 3]) / 10e-3
  let g0_ceiling = 2 * g0[center - 1]

  * walk out from vcm on each side while both hold
  let below = 0
  let index = center
  while index > 1
    if gm_out[index - 1] < gm_floor
      break
    end
    if g0[index - 2] > g0_ceiling
      break
    end
    let index = index - 1
    let below = below + 1
  end
  let above = 0
  let index = center
  while index < points - 2
    if gm_out[index + 1] < gm_floor
      break
    end
    if g0[index] > g0_ceiling
      break
    end
    let index = index + 1
    let above = above + 1
  end
  if below = center - 1
    echo "error: gm holds down to the end of the sweep, so the swing is not bounded below"
  else
    if above = points - 2 - center
      echo "error: gm holds up to the end of the sweep, so the swing is not bounded above"
    else
      let swing_low_mv = -below * 5
      let swing_high_mv = above * 5
      let swing_mvpp = (above + below) * 5
      print swing_low_mv
      print swing_high_mv
      print swing_mvpp
    end
  end
end
.endc

.end
