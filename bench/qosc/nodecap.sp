* parasitic capacitance of the oscillator's I and Q nodes against ibias, for C1 and C2
* both nodes are held at VCM by sources; a 1 V ac on one node gives its admittance,
* whose imaginary part over omega less a lone MiM capacitor of the same size is the
* parasitic capacitance (transconductors, limiter, hold switches and the 50 fF load)
.include $ROOT/sizing/params.spice
.param ibias = {ibias20_ua * 1u}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ib {ibias}
Xdut vdd 0 en ib oi oq qosc
Vi oi 0 dc 0.44 ac 0
Vq oq 0 dc 0.44 ac 0
Cli oi 0 50f
Clq oq 0 50f
Vlow low_node 0 {ibias_low_ua}
Vmid mid_node 0 {ibias20_ua}
Vhigh high_node 0 {ibias_high_ua}
* the MiM capacitors alone, for the subtraction
Vmi mi 0 dc 0.44 ac 1
Vmq mq 0 dc 0.44 ac 1
XC2 mi 0 sky130_fd_pr__cap_mim_m3_1 W={c2_cap_w} L={c2_cap_l} MF=1
XC1 mq 0 sky130_fd_pr__cap_mim_m3_1 W={c1_cap_w} L={c1_cap_l} MF=1

.control
set num_threads=1
echo "columns: ibias_ua c_i_ff c_q_ff"
op
let low = v(low_node)
let mid = v(mid_node)
let high = v(high_node)
set low = $&low
set mid = $&mid
set high = $&high
foreach current $low $mid $high
  let value = $current * 1e-6
  alter ibias = $&value
  * both nodes at the VCM of this bias
  op
  let vcm_here = v(xdut.vcm)
  alter vi dc = $&vcm_here
  alter vq dc = $&vcm_here
  alter vi acmag = 1
  alter vq acmag = 0
  ac lin 1 20meg 20meg
  let ci = -imag(i(vi)) / (2 * pi * 20e6) + imag(i(vmi)) / (2 * pi * 20e6)
  set ci_ff = "$&ci"
  alter vi acmag = 0
  alter vq acmag = 1
  ac lin 1 20meg 20meg
  let cq = -imag(i(vq)) / (2 * pi * 20e6) + imag(i(vmq)) / (2 * pi * 20e6)
  let value = $ci_ff * 1e15
  set ci_ff = "$&value"
  let value = cq * 1e15
  echo "row $current $ci_ff $&value"
end
.endc
.end
