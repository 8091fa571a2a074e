* net excess of the loop from the admittances of its two nodes, at the bottom, the
* 20 MHz point and the top of the sweep
.include $ROOT/sizing/params.spice
.include $ROOT/bench/qosc/held_nodes.inc

.control
* each node held at VCM; 1 V ac on one node gives a column of the admittance
* matrix, and the loop's poles are the roots of its determinant with each
* diagonal taken as G + sC and the off-diagonal product held at its value at the
* frequency of the pass before (20 MHz first); three passes settle the frequency
foreach current $sweep_low $sweep_mid $sweep_high
  alter ibias = $current
  set frequency = 20e6
  foreach pass 1 2 3
    source $ROOT/bench/qosc/admittance.inc

    let omega = 2 * pi * $frequency
    let ci = $bii / omega
    let cq = $bqq / omega
    let product = -(($giq + j($biq)) * ($gqi + j($bqi)))
    let a = ci * cq
    let b = ci * $gqq + cq * $gii
    let c = $gii * $gqq + product
    let root = (-b + sqrt(b * b - 4 * a * c)) / (2 * a)
    if imag(root) lt 0
      let root = (-b - sqrt(b * b - 4 * a * c)) / (2 * a)
    end
    let loop_epsilon = 2 * real(root) / imag(root)
    let loop_mhz = imag(root) / (2 * pi * 1e6)
    let value = imag(root) / (2 * pi)
    set frequency = $&value
  end
  let loop_lag_deg = -ph(product) * 180 / pi
  let value = $current * 1e6
  echo "ibias $&value uA"
  print loop_epsilon loop_mhz loop_lag_deg
end
.endc
.end
