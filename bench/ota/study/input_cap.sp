* transconductor input capacitance at inp and its own supply, inn held at vcm, at the bias of fosc
.param vcm = 0.425
.param cint = 1p
.param ibias = 7.5u
.param frequency = 20e6

Vdd vdd 0 {vdd}
Ibias vdd ib {ibias}
Xbias vdd 0 ib vbp vcp vcn vbn ota_bias

* output held at vcm, output current read through Vout
Vcm cm 0 {vcm}
Vin inp cm dc 0 ac 1
Vout out cm 0
Xdut supply 0 inp cm out vbp vcp vcn vbn ota

* supply of the transconductor alone, bias cell left out
Vsupply vdd supply 0

* parameters read back in the control blocks
Vfosc fosc_node 0 {fosc}
Vcint cint_node 0 {cint*1e12}
Vfrequency frequency_node 0 {frequency}

.control
set num_threads=1
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 0
  op
  let value = v(frequency_node)
  set frequency = $&value
  let ota_supply_ua = i(vsupply) * 1e6
  print ota_supply_ua

  * the current into inp is the negative of the current through Vin
  ac lin 1 $frequency $frequency
  let admittance = -i(vin)
  let cin_ff = imag(admittance) / (2 * pi * $frequency) * 1e15
  let gin_us = real(admittance) * 1e6
  print cin_ff
  print gin_us
end
.endc

.end
