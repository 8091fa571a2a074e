* input common-mode window on the circuit of held.inc, with the bias already set:
* when cm_ready is set, prints vcm_high_mv and vcm_low_mv, the common modes above
* and below 0.425 V at which gm has fallen by 10 %, with the output held at the
* common mode, or a note where gm holds to the end of the sweep
.control
if $?cm_ready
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
  let index = center
  while index > 0
    if gm_cm[index - 1] < floor
      break
    end
    let index = index - 1
  end
  if index = 0
    echo "note: gm holds down to the end of the sweep at 0.2 V"
  else
    let vcm_low_mv = 200 + 5 * index
    print vcm_low_mv
  end
end
.endc
