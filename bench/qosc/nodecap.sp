* parasitic capacitance of the oscillator's I and Q nodes against ibias, for C1 and C2
* the imaginary part of each node's admittance over omega, less that of a lone
* MiM capacitor of the same size, is the parasitic capacitance (transconductors,
* limiter, hold switches and the 50 fF load)
.include $ROOT/sizing/params.spice
.param cload = 50f
.include $ROOT/bench/qosc/held_nodes.inc

* the MiM capacitors alone, for the subtraction
Vmi mi 0 dc 0.44 ac 1
Vmq mq 0 dc 0.44 ac 1
XC2 mi 0 sky130_fd_pr__cap_mim_m3_1 W={c2_cap_w} L={c2_cap_l} MF=1
XC1 mq 0 sky130_fd_pr__cap_mim_m3_1 W={c1_cap_w} L={c1_cap_l} MF=1

.control
echo "columns: ibias_ua c_i_ff c_q_ff"
set frequency = 20e6
foreach current $sweep_low $sweep_mid $sweep_high
  alter ibias = $current
  source $ROOT/bench/qosc/admittance.inc
  let omega = 2 * pi * $frequency
  let ci_ff = ($bii + imag(i(vmi))) / omega * 1e15
  let cq_ff = ($bqq + imag(i(vmq))) / omega * 1e15
  let value = $current * 1e6
  echo "row $&value $&ci_ff $&cq_ff"
end
.endc
.end
