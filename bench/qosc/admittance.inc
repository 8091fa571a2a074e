*ng_script
* at the present ibias: both held nodes to this bias's VCM, or to the levels
* admittance_level_i and admittance_level_q (V) where the deck sets them, then
* 1 V ac at $frequency on oi and on oq in turn; leaves the admittances into the
* oscillator (S) as gii + j bii, gqi + j bqi (oq's current for 1 V on oi),
* giq + j biq and gqq + j bqq, and the second ac run as the current plot
if $?admittance_level_i
  alter vi dc = $admittance_level_i
  alter vq dc = $admittance_level_q
else
  op
  let admittance_vcm = v(xdut.vcm)
  alter vi dc = $&admittance_vcm
  alter vq dc = $&admittance_vcm
end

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
alter vq acmag = 0
