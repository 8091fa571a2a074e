* transconductor characterisation against tail current, for the oscillator's sizing
* one row per ibias: gm and g0 at dc, fz from the lag at the frequency that this gm
* gives with cint, and the input and output capacitance at that frequency
.param vcm = 0.425
.param cint = 1p
.param ibias = 7.5u

Vdd vdd 0 {vdd}
Ibias vdd ib {ibias}
Xbias vdd 0 ib vbp vcp vcn vbn ota_bias

Vcm cm 0 {vcm}
Vin inp cm dc 0 ac 1
Vout out cm dc 0 ac 0
Xdut vdd 0 inp cm out vbp vcp vcn vbn ota

Vcint cint_node 0 {cint*1e12}

.control
set num_threads=1
op
let value = v(cint_node) * 1e-12
set cint = $&value

echo "columns: ibias_ua tail_ua gm_us g0_us fosc_mhz fz_mhz cin_ff cout_ff"
foreach current 1e-6 1.5e-6 2e-6 3e-6 4e-6 6e-6 8e-6 12e-6 16e-6 24e-6 32e-6
  alter ibias = $current
  alter @vin[acmag] = 1
  alter @vout[acmag] = 0

  dc Vin -1m 1m 1m
  let value = (i(vout)[2] - i(vout)[0]) / 2e-3
  set gm = $&value
  dc Vout -10m 10m 10m
  let value = -(i(vout)[2] - i(vout)[0]) / 20e-3
  set g0 = $&value

  let value = $gm / (2 * pi * $cint)
  set frequency = $&value
  ac lin 1 $frequency $frequency
  let value = -ph(i(vout))
  set lag = $&value
  let value = abs(imag(i(vin))) / (2 * pi * $frequency)
  set cin = $&value

  alter @vin[acmag] = 0
  alter @vout[acmag] = 1
  ac lin 1 $frequency $frequency
  let value = abs(imag(i(vout))) / (2 * pi * $frequency)
  set cout = $&value

  if $lag <= 0
    echo "error: at ibias $current A the output current does not lag the input, so no pole is found"
    continue
  end

  let row_ibias = $current * 1e6
  let row_tail = $current * 4e6
  let row_gm = $gm * 1e6
  let row_g0 = $g0 * 1e6
  let row_fosc = $frequency * 1e-6
  let row_fz = row_fosc / tan($lag)
  let row_cin = $cin * 1e15
  let row_cout = $cout * 1e15
  echo "row $&row_ibias $&row_tail $&row_gm $&row_g0 $&row_fosc $&row_fz $&row_cin $&row_cout"
end
.endc

.end
