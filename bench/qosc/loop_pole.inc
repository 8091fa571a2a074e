*ng_script
* the loop's pole from the admittances that admittance.inc left at $frequency: each
* diagonal taken as G + sC and the off-diagonal product held at its value there;
* leaves loop_epsilon, loop_mhz, loop_lag_deg and product, and the pole's frequency
* (Hz) in $frequency for the next pass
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
let loop_lag_deg = -ph(product) * 180 / pi
let value = imag(root) / (2 * pi)
set frequency = $&value
