* settling after an edge, for the wake benches: with settle_node, settle_band (V)
* and settle_edge (s) set, leaves settle_ns, from the edge to the last time the
* node lies more than the band from its level at the end of the run, or prints
* an error and sets settle_failed; it unsets settle_node, so each use sets it again
.control
if $?settle_node
  set settle_failed = 0
  unset settle_ns
  let settle_wave = v($settle_node)
  let settle_outside = abs(settle_wave - settle_wave[length(settle_wave) - 1]) gt $settle_band
  let value = vecmax(time * settle_outside)
  set settle_last = $&value
  let value = time[length(time) - 1] - 50n
  set settle_late = $&value
  if $settle_last > $settle_late
    echo "error: $settle_node is still moving at the end of the run"
    set settle_failed = 1
  end
  if $settle_last < $settle_edge
    echo "error: $settle_node does not leave its final band after the edge"
    set settle_failed = 1
  end
  if $settle_failed = 0
    let value = ($settle_last - $settle_edge) * 1e9
    set settle_ns = $&value
  end
  unset settle_node
end
.endc
