* the loop frequency and the pole shift of eq. (8) predicted from the small-signal
* admittances of the two nodes at the tt 20 MHz bias, against a small start (.ic of
* 10 mV on out_i, no kick) and the oscillation that it grows into
.include $ROOT/sizing/params.spice
.param ibias = {ibias20_ua * 1u}
.param rhold = 1e12
.param start_i = 0
.param start_q = 0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ib {ibias}
Xdut vdd 0 en ib out_i out_q qosc
Cli out_i 0 {cload}
Clq out_q 0 {cload}
* each node to its source through rhold: 1 mohm holds it for the admittances,
* 1 Tohm leaves it free for the operating point and the transient
Rhi out_i hi {rhold}
Rhq out_q hq {rhold}
Vi hi 0 dc 0 ac 0
Vq hq 0 dc 0 ac 0
* the small start: out_i 10 mV from its equilibrium, out_q at its own
.ic v(out_i) = {start_i} v(out_q) = {start_q}

.control
set num_threads=1

* the free loop's equilibrium, at which both nodes are then held
op
let value = v(out_i)
set admittance_level_i = $&value
let value = v(out_q)
set admittance_level_q = $&value
alterparam rhold = 1m
reset

* at 10 kHz: the conductance of each node and gm1 and gm2 as the operating point
* gives them; figures carry over the analyses' plots as variables
set frequency = 10k
source $ROOT/bench/qosc/admittance.inc
set predict_gi = $gii
set predict_gq = $gqq
set predict_gqi0 = $gqi
set predict_bqi0 = $bqi
set predict_giq0 = $giq
set predict_biq0 = $biq
let value = mag($gqi + j($bqi))
set predict_gm1 = $&value
let value = mag($giq + j($biq))
set predict_gm2 = $&value

* at the loop frequency: each node's capacitance and the lag of gm1 and gm2;
* three passes from 20 MHz settle the frequency
set frequency = 20e6
foreach pass 1 2 3
  source $ROOT/bench/qosc/admittance.inc
  let omega = 2 * pi * $frequency
  let value = $bii / omega
  set predict_ci = $&value
  let value = $bqq / omega
  set predict_cq = $&value
  let value = sqrt($predict_gm1 * $predict_gm2 / ($predict_ci * $predict_cq))
  set predict_wo = $&value
  let value = $predict_wo / (2 * pi)
  set frequency = $&value
end
let value = -ph(($gqi + j($bqi)) / ($predict_gqi0 + j($predict_bqi0)))
set predict_lag1 = $&value
let value = -ph(($giq + j($biq)) / ($predict_giq0 + j($predict_biq0)))
set predict_lag2 = $&value

* eq. (8) for two nodes of their own C and G: each integrator's lag phi adds
* Omega tan(phi) / 2, and each node's conductance, the limiter's G_L0 and gm4
* less gm3 on the I node among them, takes G / 2C
let value = ($predict_wo * (tan($predict_lag1) + tan($predict_lag2)) - $predict_gi / $predict_ci - $predict_gq / $predict_cq) / 2
set predict_shift = $&value

* the small start from the free equilibrium, 3 us at 0.15 ns
let value = $admittance_level_i + 0.01
alterparam rhold = 1e12
alterparam start_i = $&value
alterparam start_q = $admittance_level_q
reset
tran 0.15n 3u 0 0.15n
set growth_level = $admittance_level_i
set growth_ceiling = 0.04
source $ROOT/bench/qosc/growth.inc
set meas_start = 10n
source $ROOT/bench/qosc/measure.inc

let value = $predict_gm1 * 1e6
echo "predict_gm1_us = $&value"
let value = $predict_gm2 * 1e6
echo "predict_gm2_us = $&value"
let value = $predict_ci * 1e15
echo "predict_ci_ff = $&value"
let value = $predict_cq * 1e15
echo "predict_cq_ff = $&value"
let value = $predict_gi * 1e6
echo "predict_gi_us = $&value"
let value = $predict_gq * 1e6
echo "predict_gq_us = $&value"
let value = $predict_lag1 * 180 / pi
echo "predict_lag1_deg = $&value"
let value = $predict_lag2 * 180 / pi
echo "predict_lag2_deg = $&value"
let value = $predict_wo / (2 * pi * 1e6)
echo "f_pred_mhz = $&value"
let value = $predict_shift * 1e-6
echo "shift_pred_per_us = $&value"
if $growth_ok = 1
  let value = $growth_rate * 1e-6
  echo "shift_tran_per_us = $&value"
  echo "growth_peaks = $growth_peaks"
  echo "f_small_mhz = $growth_mhz"
  let value = abs($predict_shift / $growth_rate - 1) * 100
  echo "shift_error_pct = $&value"
else
  echo "the small start gives no growth rate: no shift_error_pct"
end
if $meas_ok = 1
  echo "f_tran_mhz = $meas_freq_mhz"
  echo "tran_amp_i_mvpp = $meas_amp_i_mvpp"
  let value = abs($predict_wo / (2 * pi * 1e6 * $meas_freq_mhz) - 1) * 100
  echo "freq_error_pct = $&value"
else
  echo "the small start grows into no sustained oscillation: no freq_error_pct"
end
.endc
.end
