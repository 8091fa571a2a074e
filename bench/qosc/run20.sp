* the oscillator trimmed to 20 MHz by ibias, then started from sleep and measured
.include $ROOT/sizing/params.spice
.param ibias = {ibias20_ua * 1u}

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10n 0 11n {vdd})
Ibias vdd ib pwl(0 0 10n 0 11n {ibias})
Xdut vdd 0 en ib out_i out_q qosc
Cli out_i 0 {cload}
Clq out_q 0 {cload}
Vmid mid_node 0 {ibias20_ua}
Vslope slope_node 0 {tune_exponent}

.control
set num_threads=1
op
let value = v(mid_node) * 1e-6
set ibias_now = $&value
set ibias_mid = $&value
let value = v(slope_node)
set slope = $&value
set meas_start = 10n
set meas_supply = vdd

* secant trim: each step starts from sleep and runs 1.5 us at a step of T/250
set trimmed = 0
set trim_failed = 0
set step = 0
while $step lt 4
  let step = $step + 1
  set step = $&step
  alterparam ibias = $ibias_now
  reset
  tran 0.2n 1.5u 0 0.2n
  source $ROOT/bench/qosc/measure.inc
  if $meas_ok = 0
    echo "trim step $step at ibias $ibias_now A: no sustained oscillation"
    set trim_failed = 1
    break
  end
  echo "trim step $step at ibias $ibias_now A: $meas_freq_mhz MHz"
  let error = abs($meas_freq_mhz / 20 - 1)
  if error le 0.01
    set trimmed = 1
    break
  end
  if $step = 1
    let value = $ibias_now * (20 / $meas_freq_mhz) ^ $slope
  else
    if $meas_freq_mhz = $freq_before
      echo "trim step $step: the frequency did not move"
      set trim_failed = 1
      break
    end
    let value = $ibias_now + (20 - $meas_freq_mhz) * ($ibias_now - $ibias_before) / ($meas_freq_mhz - $freq_before)
  end
  set ibias_before = $ibias_now
  set freq_before = $meas_freq_mhz
  if value lt 0.25 * $ibias_mid
    echo "trim step $step asks for ibias $&value A, under a quarter of the tt 20 MHz bias"
    set trim_failed = 1
    break
  end
  set ibias_now = $&value
end

* the measured run: 3 us from sleep at the trimmed bias; the limiter's replicas
* a and s carry the knee current at the upper and the lower knee, and x is the
* gate of each transconductor's mirror diode M1, whose source is on vdd
if $trimmed = 1
  alterparam ibias = $ibias_now
  reset
  tran 0.2n 3u 0 0.2n
  set meas_knees = ( xdut.xlim.a xdut.xlim.s )
  source $ROOT/bench/qosc/measure.inc
  if $meas_ok = 1
    let error = abs($meas_freq_mhz / 20 - 1)
    if error le 0.01
      let value = $ibias_now * 1e6
      echo "frequency_mhz = $meas_freq_mhz"
      echo "quad_error_deg = $meas_quad_deg"
      echo "thd_i_pct = $meas_thd_i_pct"
      echo "thd_q_pct = $meas_thd_q_pct"
      echo "thd_i_even_pct = $meas_thd_i_even_pct"
      echo "thd_i_odd_pct = $meas_thd_i_odd_pct"
      echo "thd_q_even_pct = $meas_thd_q_even_pct"
      echo "thd_q_odd_pct = $meas_thd_q_odd_pct"
      echo "startup_us = $meas_startup_us"
      echo "active_ua = $meas_active_ua"
      echo "amp_i_mvpp = $meas_amp_i_mvpp"
      echo "amp_q_mvpp = $meas_amp_q_mvpp"
      echo "trim_ibias_ua = $&value"
      echo "trim_steps = $step"
      if $meas_knee_ok = 1
        echo "knee_centre_mv = $meas_knee_centre_mv"
        echo "knee_centre_signed_mv = $meas_knee_centre_signed_mv"
      else
        echo "no knee_centre figure: measure.inc measured no knees in the measured run"
      end
      set least_vsg = ( gm1 vdd xdut.xgm1.x gm2 vdd xdut.xgm2.x )
      source $ROOT/bench/qosc/least_vsg.inc
      if $least_vsg_ok = 0
        echo "no least_vsg figure in the measured run"
      end
    else
      echo "the measured run is at $meas_freq_mhz MHz, more than 1 % from 20 MHz: no figure"
    end
  else
    echo "the measured run gives no sustained oscillation: no figure"
  end
else
  if $trim_failed = 0
    echo "the trim did not reach 20 MHz within 1 % in four steps: no figure"
  end
end
.endc
.end
