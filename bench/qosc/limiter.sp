* limiter references at the bottom, 20 MHz point and top of the sweep, loaded at 20 MHz and woken from sleep
.param fosc = 20
.include $ROOT/sizing/params.spice
.param gm_loop = {2 * 3.141592653589793 * 20e6 * 1e-12}

Ven en 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
.include $ROOT/bench/qosc/held.inc
Xvcm vdd 0 en enb vbp vcm vhi vlo vcm
Vlimiter vdd vdd_limiter 0
Xlim vdd_limiter 0 en vbp vhi vlo oi limiter

* out_i held on vcm through Vo, or released into an ideal 20 MHz loop of 1 pF
* nodes with the design's net excess, which the limiter alone holds back
Vo od vcm 0
Rdrive od oi 1m
Vloop loop 0 0
Vknee knee_node 0 {knee_fraction}
Vlow low_node 0 {ibias_low_ua}
Vhigh high_node 0 {ibias_high_ua}
Cq q 0 1p
Rq q vcm 1g
Ci oi 0 1p
Bq 0 q I = v(loop) * {gm_loop} * (v(oi) - v(vcm))
Bi 0 oi I = v(loop) * {gm_loop} * ({epsilon_target} * (v(oi) - v(vcm)) - (v(q) - v(vcm)))
Bkick 0 oi I = v(loop) * ((time > 5n && time < 7n) ? 50u : 0)

.control
set num_threads=1
set search_ceiling = 40e-6
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 1
  echo "error: no 20 MHz bias, so no limiter figure"
  quit
end
op
let value = v(knee_node)
set knee_fraction = $&value
let value = v(low_node) * 1e-6
set ibias_low = $&value
let value = v(high_node) * 1e-6
set ibias_high = $&value
set ibias20 = $ibias_found

* references, margins, knees and rest conductance at three points
set point = 0
foreach current $ibias_low $ibias20 $ibias_high
  let point = $point + 1
  set point = $&point
  alter ibias = $current
  op
  let vref_l = v(xlim.vref_l)
  let vref_h = v(xlim.vref_h)
  let value = v(vcm)
  set vcm_v = $&value
  let value = v(vdd)
  set vdd_v = $&value
  if $point = 2
    set vref_l_rest = $&vref_l
    set vref_h_rest = $&vref_h
  end
  echo "point $point of 3, ibias $current A"
  let vref_l_v = vref_l
  let vref_h_v = vref_h
  let vref_l_margin_mv = (vref_l - 0.08) * 1000
  let vref_h_margin_mv = ($vdd_v - 0.1 - vref_h) * 1000
  let limiter_ua = i(vlimiter) * 1e6
  print vref_l_v vref_h_v vref_l_margin_mv vref_h_margin_mv limiter_ua

  dc Vo -1m 1m 1m
  let gl0_us = (i(vo)[0] - i(vo)[2]) / (v(oi)[2] - v(oi)[0]) * 1e6
  print gl0_us

  source $ROOT/bench/qosc/knees.inc
end

* the limiter holding an ideal loop at the 20 MHz point; the references move
* by the limiter's current pulses
alter ibias = $ibias20
alter rdrive = 1e12
alter vloop dc = 1
tran 0.2n 1.5u 0 0.2n
let window = time gt 1.25u
let vl = v(xlim.vref_l)
let vh = v(xlim.vref_h)
let value = vecmax(abs(vl - $vref_l_rest) * window) * 1000
set move_l = $&value
let value = vecmax(abs(vh - $vref_h_rest) * window) * 1000
set move_h = $&value
let value = (vecmax(v(oi) * window) - vecmin(v(oi) + 10 * (1 - window))) * 1000
set loop_mvpp = $&value
echo "vref_l_move_mv = $move_l"
echo "vref_h_move_mv = $move_h"
let value = $move_l
if $move_h > $move_l
  let value = $move_h
end
echo "knee_move_mv = $&value"
echo "loop_amplitude_mvpp = $loop_mvpp"

* wake from sleep at the 20 MHz point with out_i on vcm, which sleep holds at vdd
alter rdrive = 1m
alter vloop dc = 0
tran 0.2n 420n 0 0.2n
set settle_band = 0.01
set settle_edge = 20e-9
set settle_node = xlim.vref_l
.endc
.include $ROOT/bench/qosc/settle.inc
.control
if $settle_failed = 0
  echo "vref_l_wake_ns = $settle_ns"
end
set settle_node = xlim.vref_h
.endc
.include $ROOT/bench/qosc/settle.inc
.control
if $settle_failed = 0
  echo "vref_h_wake_ns = $settle_ns"
end
.endc

.end
