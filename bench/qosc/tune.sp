* the oscillator at the two ends of the fixed ibias sweep, each run from sleep; a
* frequency is printed only for an oscillation that is sustained and has run 20
* periods or more after it settled
.include $ROOT/sizing/params.spice
.param ibias = {ibias_low_ua * 1u}

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10n 0 11n {vdd})
Ibias vdd ib pwl(0 0 10n 0 11n {ibias})
Xdut vdd 0 en ib out_i out_q qosc
Cli out_i 0 {cload}
Clq out_q 0 {cload}
Vlow low_node 0 {ibias_low_ua}
Vhigh high_node 0 {ibias_high_ua}

.control
set num_threads=1
op
let value = v(low_node) * 1e-6
set ibias_low = $&value
let value = v(high_node) * 1e-6
set ibias_high = $&value
set meas_start = 10n

* the bottom at a step of 0.5 ns over 6 us, the top at 0.06 ns over 1.5 us: about
* T/300 at the highest frequency that either end reaches at the five corners
foreach run 1 2
  if $run = 1
    set end = low
    alterparam ibias = $ibias_low
    reset
    tran 0.5n 6u 0 0.5n
  else
    set end = high
    alterparam ibias = $ibias_high
    reset
    tran 0.06n 1.5u 0 0.06n
  end
  source $ROOT/bench/qosc/measure.inc
  if $meas_ok = 1
    let tune_end = time[length(time) - 1]
    let tune_periods = (tune_end - $meas_start - $meas_startup_us * 1e-6) * $meas_freq_mhz * 1e6
    echo "{$end}_startup_us = $meas_startup_us"
    echo "{$end}_periods = $&tune_periods"
    echo "{$end}_amp_i_mvpp = $meas_amp_i_mvpp"
    if tune_periods ge 20
      echo "f_{$end}_mhz = $meas_freq_mhz"
    else
      echo "the $end end ran $&tune_periods periods after it settled, fewer than 20: no figure"
    end
  else
    echo "the $end end gives no sustained oscillation: no figure"
  end
end
.endc
.end
