* net excess of the loop from the admittances of its two nodes, at the bottom, the
* 20 MHz point and the top of the sweep
.include $ROOT/sizing/params.spice
.param ibias = {ibias20_ua * 1u}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ib {ibias}
Xdut vdd 0 en ib oi oq qosc
Vi oi 0 dc 0.44 ac 0
Vq oq 0 dc 0.44 ac 0
Cli oi 0 {cload}
Clq oq 0 {cload}
Vlow low_node 0 {ibias_low_ua}
Vmid mid_node 0 {ibias20_ua}
Vhigh high_node 0 {ibias_high_ua}

.control
set num_threads=1
op
let value = v(low_node) * 1e-6
set low = $&value
let value = v(mid_node) * 1e-6
set mid = $&value
let value = v(high_node) * 1e-6
set high = $&value

* each node held at VCM; 1 V ac on one node gives a column of the admittance
* matrix, and the loop's poles are the roots of its determinant with each
* diagonal taken as G + sC and the off-diagonal product held at its value at the
* frequency of the pass before (20 MHz first); three passes settle the frequency
foreach current $low $mid $high
  alter ibias = $current
  op
  let vcm_here = v(xdut.vcm)
  alter vi dc = $&vcm_here
  alter vq dc = $&vcm_here
  set frequency = 20e6
  foreach pass 1 2 3
    alter vi acmag = 1
    alter vq acmag = 0
    ac lin 1 $frequency $frequency
    let value = real(-i(vi))
    set gii = $&value
    let value = imag(-i(vi))
    set bii = $&value
    let value = real(-i(vq))
    set gqi = $&value
    let value = imag(-i(vq))
    set bqi = $&value
    alter vi acmag = 0
    alter vq acmag = 1
    ac lin 1 $frequency $frequency
    let value = real(-i(vi))
    set giq = $&value
    let value = imag(-i(vi))
    set biq = $&value
    let value = real(-i(vq))
    set gqq = $&value
    let value = imag(-i(vq))
    set bqq = $&value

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
