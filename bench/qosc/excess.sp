* net excess of the loop from the admittances of its two nodes, at the bottom, the
* 20 MHz point and the top of the sweep
.include $ROOT/sizing/params.spice
.include $ROOT/bench/qosc/held_nodes.inc

.control
setcs bench_root = $ROOT
* each node held at VCM; 1 V ac on one node gives a column of the admittance
* matrix, and the loop's poles are the roots of its determinant with each
* diagonal taken as G + sC and the off-diagonal product held at its value at the
* frequency of the pass before (20 MHz first); three passes settle the frequency
foreach current $sweep_low $sweep_mid $sweep_high
  alter ibias = $current
  set frequency = 20e6
  set passes = ( 1 2 3 )
  source $ROOT/bench/qosc/loop_passes.inc
  let value = $current * 1e6
  echo "ibias $&value uA"
  print loop_epsilon loop_mhz loop_lag_deg
end

* the top of the sweep, the last of the three
let loop_top_mhz = loop_mhz
print loop_top_mhz
.endc
.end
