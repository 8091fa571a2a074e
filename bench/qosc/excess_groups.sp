* net excess of the loop moved by the mismatch of each device, at the bottom of
* the sweep and the tt 20 MHz bias
.include $ROOT/sizing/params.spice
.include $ROOT/bench/qosc/held_nodes.inc

* zero current sources across the resistor bodies
.include $ROOT/build/excess_groups/work/elements.spice

.control
* bench/qosc/excess_groups.tcl writes elements.spice and actions.inc before each
* run; actions.inc reads the size of every mismatch term at the nominal point and
* then moves the terms one at a time (step) or a group at once (sample)
setcs bench_root = $ROOT
set point = 0
foreach current $sweep_low $sweep_mid
  alter ibias = $current
  set frequency = 20e6
  set passes = ( 1 2 3 )
  source $ROOT/bench/qosc/loop_passes.inc
  let value = $current * 1e6
  echo "nominal $point $&value $&loop_epsilon $frequency"

  * every analysis keeps its plot, and the thousands of a run took 11 GB, so
  * each evaluation destroys them once its excess is read
  destroy all

  * two passes more, as each step runs them, give the excess that a step of
  * zero would print
  set passes = ( 1 2 )
  source $ROOT/bench/qosc/loop_passes.inc
  set nominal_frequency = $frequency
  echo "settled $point $&loop_epsilon"
  destroy all
  source $ROOT/build/excess_groups/work/actions.inc
  let next = $point + 1
  set point = $&next
end
.endc
.end
