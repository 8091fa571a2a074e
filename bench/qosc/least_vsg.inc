*ng_script
* least source-gate voltage of each named device over the ten periods that
* measure.inc measured last; least_vsg holds triples of a name, the source node and
* the gate node, and each prints as least_vsg_NAME_mv
set least_vsg_ok = 0

repeat 1
  if $?least_vsg = 0
    echo "error: least_vsg.inc: least_vsg is not set"
    break
  end
  let least_count = $#least_vsg
  if least_count eq 0 or least_count ne 3 * floor(least_count / 3)
    echo "error: least_vsg.inc: least_vsg must hold triples of a name, a source and a gate node, and holds $#least_vsg words"
    break
  end
  if $meas_ok = 0
    echo "error: least_vsg.inc: measure.inc measured no periods in this run"
    break
  end
  let least_from = -1
  let least_to = -1
  let least_from = measure_window_start
  let least_to = measure_window_end
  if least_from lt 0 or least_to le least_from
    echo "error: least_vsg.inc: no window of ten periods from measure.inc in this plot"
    break
  end
  let least_window = (time ge least_from) * (time le least_to)

  * every node pair must be in the run before any figure is printed
  set least_missing = 0
  set least_position = 0
  foreach least_word $least_vsg
    if $least_position = 1
      set least_source = $least_word
    end
    if $least_position = 2
      let least_value = 0
      let least_value = v($least_source) - v($least_word)
      if length(least_value) ne length(time)
        echo "error: least_vsg.inc: no v($least_source) or v($least_word) in the current plot"
        set least_missing = 1
      end
    end
    let least_position = $least_position + 1 - 3 * floor(($least_position + 1) / 3)
    set least_position = $&least_position
  end
  if $least_missing = 1
    break
  end

  set least_position = 0
  foreach least_word $least_vsg
    if $least_position = 0
      set least_name = $least_word
    end
    if $least_position = 1
      set least_source = $least_word
    end
    if $least_position = 2
      let least_value = v($least_source) - v($least_word)
      let least_mv = vecmin(least_value * 1000 + 1e9 * (1 - least_window))
      echo "least_vsg_{$least_name}_mv = $&least_mv"
    end
    let least_position = $least_position + 1 - 3 * floor(($least_position + 1) / 3)
    set least_position = $&least_position
  end
  set least_vsg_ok = 1
end
unlet least_window least_value
