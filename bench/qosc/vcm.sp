vcm reference at the 20 MHz bias with four transconductor inputs on vcm and the limiter on its taps
.param fosc = 20
Ven en 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
.include $ROOT/bench/qosc/held.inc

Vsupply vdd vdd_vcm 0
Xvcm vdd_vcm 0 en enb vbp vcm vhi vlo vcm

* two transconductors with both inputs on vcm load it as the four inn inputs do
Xload1 vdd 0 vcm vcm out1 vbp vcp vcn ib ota
Xload2 vdd 0 vcm vcm out2 vbp vcp vcn ib ota
Vout1 out1 0 0.425
Vout2 out2 0 0.425

* the limiter's amplifiers load the taps; its out_i follows vcm without drawing on it
Eout oi 0 vcm 0 1
Xlim vdd 0 en vbp vhi vlo oi limiter

.control
set num_threads=1
set search_ceiling = 40e-6
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 0
  * awake levels and supply
  op
  let value = v(vcm)
  set vcm_v = $&value
  let value = v(vhi)
  set vhi_v = $&value
  let value = v(vlo)
  set vlo_v = $&value
  let value = i(vsupply) * 1e6
  set vcm_ua = $&value

  * wake from sleep; the final value is the one at the end of the run
  tran 0.1n 400n
  let value = v(vdd)[0] / 2
  set half = $&value
  let t_edge = -1
  meas tran t_edge when v(en)=$half rise=1
  if t_edge < 0
    echo "error: no rising edge of en in the wake transient"
  else
    let value = t_edge
    set settle_edge = $&value
    set settle_band = 5m
    set settle_node = vcm
  end
end
.endc
.include $ROOT/bench/qosc/settle.inc
.control
if $search_failed = 0
  let vcm_v = $vcm_v
  let vhi_v = $vhi_v
  let vlo_v = $vlo_v
  let e_mv = ($vhi_v - $vcm_v) * 1e3
  let vcm_ua = $vcm_ua
  print vcm_v
  print vhi_v
  print vlo_v
  print e_mv
  print vcm_ua
  if $?settle_ns
    let settle_ns = $settle_ns
    print settle_ns
  end
end

* sleep: en low and no ibias, so the bias block holds enb and vbp at vdd
alter ibias = 0
alter @ven[dc] = 0
op
let sleep_vcm_na = i(vsupply) * 1e9
print sleep_vcm_na
.endc

.end
