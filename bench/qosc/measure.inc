*ng_script
unset meas_ok meas_freq_mhz meas_quad_deg meas_thd_i_pct meas_thd_q_pct meas_startup_us
unset meas_amp_i_mvpp meas_amp_q_mvpp meas_active_ua
unset meas_thd_i_even_pct meas_thd_i_odd_pct meas_thd_q_even_pct meas_thd_q_odd_pct
unset meas_knee_centre_mv meas_knee_centre_signed_mv
set meas_ok = 0
set meas_knee_ok = 0
if $?measure_fourier_count = 0
  set measure_fourier_count = 0
end

repeat 1

  * inputs; a failed let keeps the value set before it
  if $?meas_start = 0
    echo "error: measure.inc: meas_start is not set"
    break
  end
  let measure_points = 0
  let measure_points = length(time)
  if measure_points eq 0
    echo "error: measure.inc: no time vector in the current plot"
    break
  end
  if measure_points lt 10
    echo "error: measure.inc: the run has $&measure_points points, fewer than 10"
    break
  end
  let measure_i = 0
  let measure_i = v(out_i)
  if length(measure_i) ne measure_points
    echo "error: measure.inc: no v(out_i) in the current plot"
    break
  end
  let measure_q = 0
  let measure_q = v(out_q)
  if length(measure_q) ne measure_points
    echo "error: measure.inc: no v(out_q) in the current plot"
    break
  end
  let measure_start = -1
  let measure_start = $meas_start
  let measure_end = time[measure_points - 1]
  if measure_start lt time[0] or measure_start ge measure_end
    echo "error: measure.inc: meas_start $meas_start s is not inside the run"
    break
  end
  if $?meas_supply
    let measure_supply = 0
    let measure_supply = i($meas_supply)
    if length(measure_supply) ne measure_points
      echo "error: measure.inc: no current i($meas_supply) in the current plot"
      break
    end
  end

  * crossings, on the points after the first, of a swing of 1 mV or more
  let measure_late = time ge (measure_start + 2 * (measure_end - measure_start) / 3)
  let measure_late_high = vecmax(measure_i - 1e9 * (1 - measure_late))
  let measure_late_low = vecmin(measure_i + 1e9 * (1 - measure_late))
  let measure_swing = measure_late_high - measure_late_low
  if measure_swing lt 1e-3
    echo "measure: not sustained, out_i swings $&measure_swing V over the last third of the run, under 1 mV"
    break
  end
  let measure_level = (measure_late_high + measure_late_low) / 2
  let measure_above = measure_i ge measure_level
  let measure_last = measure_points - 1
  let measure_t = time[1, measure_last]
  let measure_x = measure_i[1, measure_last]
  let measure_y = measure_q[1, measure_last]
  let measure_t0 = time[0, measure_last - 1]
  let measure_x0 = measure_i[0, measure_last - 1]
  let measure_edge = measure_above[1, measure_last] - measure_above[0, measure_last - 1]
  let measure_step = abs(measure_edge)
  let measure_crossing = measure_t0 + (measure_level - measure_x0) * (measure_t - measure_t0) / (measure_step * (measure_x - measure_x0) + 1 - measure_step)
  let measure_after = measure_crossing ge measure_start
  let measure_index = vector(measure_last) + 1
  let measure_rise_count = floor(avg((measure_edge gt 0) * measure_after) * measure_index + 0.5)
  let measure_fall_count = floor(avg((measure_edge lt 0) * measure_after) * measure_index + 0.5)
  let measure_rises = measure_rise_count[measure_last - 1]
  let measure_falls = measure_fall_count[measure_last - 1]
  if measure_rises lt 11
    echo "measure: not sustained, $&measure_rises rising crossings after meas_start, fewer than 11"
    break
  end

  * first point after each crossing, and the time of each rising one
  let measure_rise_at = vector(measure_rises)
  let measure_rise_time = vector(measure_rises)
  let measure_k = 0
  while measure_k lt measure_rises
    let measure_at = vecmax(measure_index * (measure_rise_count le measure_k))
    let measure_rise_at[measure_k] = measure_at
    let measure_rise_time[measure_k] = measure_crossing[measure_at]
    let measure_k = measure_k + 1
  end
  let measure_fall_at = vector(measure_falls)
  let measure_k = 0
  while measure_k lt measure_falls
    let measure_fall_at[measure_k] = vecmax(measure_index * (measure_fall_count le measure_k))
    let measure_k = measure_k + 1
  end

  * envelope over the last ten periods
  let measure_first = measure_rises - 11
  let measure_period_high = vector(10)
  let measure_period_low = vector(10)
  let measure_k = 0
  while measure_k lt 10
    let measure_run = measure_x[measure_rise_at[measure_first + measure_k], measure_rise_at[measure_first + measure_k + 1] - 1]
    let measure_period_high[measure_k] = vecmax(measure_run)
    let measure_period_low[measure_k] = vecmin(measure_run)
    let measure_k = measure_k + 1
  end
  let measure_half = (measure_period_high - measure_period_low) / 2
  let measure_before = mean(measure_half[0, 4])
  let measure_change = (mean(measure_half[5, 9]) - measure_before) / measure_before * 100
  if abs(measure_change) gt 2
    echo "measure: not sustained, envelope moved $&measure_change % in five periods"
    break
  end
  let measure_pmax = mean(measure_period_high)
  let measure_pmin = mean(measure_period_low)
  let measure_amplitude = (measure_pmax - measure_pmin) / 2
  let measure_window_start = measure_rise_time[measure_first]
  let measure_window_end = measure_rise_time[measure_rises - 1]
  let measure_period = (measure_window_end - measure_window_start) / 10

  * a waveform that flips at the time step is the solver's, not the loop's
  let measure_resolution = measure_period * (measure_points - 1) / (measure_end - time[0])
  if measure_resolution lt 20
    echo "measure: not resolved, $&measure_resolution points a period on average, fewer than 20"
    break
  end

  * half-cycle peaks, maxima first; one without the crossing after it is left out
  let measure_peaks = measure_rises + measure_falls
  let measure_peak_value = vector(measure_peaks)
  let measure_peak_time = vector(measure_peaks)
  let measure_peak_whole = vector(measure_peaks) lt 0
  let measure_k = 0
  while measure_k lt measure_rises
    let measure_at = measure_rise_at[measure_k]
    let measure_next = measure_fall_count[measure_at]
    if measure_next lt measure_falls
      let measure_run = measure_x[measure_at, measure_fall_at[measure_next] - 1]
      let measure_value = vecmax(measure_run)
      let measure_peak_value[measure_k] = measure_value
      let measure_peak_time[measure_k] = vecmin(measure_t[measure_at, measure_fall_at[measure_next] - 1] + 1e9 * (measure_run ne measure_value))
      let measure_peak_whole[measure_k] = 1
    end
    let measure_k = measure_k + 1
  end
  let measure_k = 0
  while measure_k lt measure_falls
    let measure_at = measure_fall_at[measure_k]
    let measure_next = measure_rise_count[measure_at]
    if measure_next lt measure_rises
      let measure_run = measure_x[measure_at, measure_rise_at[measure_next] - 1]
      let measure_value = vecmin(measure_run)
      let measure_peak_value[measure_rises + measure_k] = measure_value
      let measure_peak_time[measure_rises + measure_k] = vecmin(measure_t[measure_at, measure_rise_at[measure_next] - 1] + 1e9 * (measure_run ne measure_value))
      let measure_peak_whole[measure_rises + measure_k] = 1
    end
    let measure_k = measure_k + 1
  end

  * settling of amplitude and period
  let measure_high = vector(measure_peaks) lt measure_rises
  let measure_deviation = measure_high * abs(measure_peak_value - measure_pmax) + (1 - measure_high) * abs(measure_peak_value - measure_pmin)
  let measure_unsettled = measure_peak_whole * (measure_deviation gt 0.1 * measure_amplitude)
  let measure_later = measure_peak_whole * (measure_peak_time gt vecmax(measure_peak_time * measure_unsettled))
  if vecmax(measure_later) eq 0
    echo "measure: the last half-cycle peak lies outside the final band, no start-up time"
    break
  end
  let measure_amplitude_time = vecmin(measure_peak_time + 1e9 * (1 - measure_later))
  let measure_ends = measure_rise_time[1, measure_rises - 1]
  let measure_off = abs(measure_ends - measure_rise_time[0, measure_rises - 2] - measure_period) gt 0.01 * measure_period
  let measure_later = measure_ends gt vecmax(measure_ends * measure_off)
  if vecmax(measure_later) eq 0
    echo "measure: the last period lies outside the final band, no start-up time"
    break
  end
  let measure_period_time = vecmin(measure_ends + 1e9 * (1 - measure_later))
  let measure_settled = measure_amplitude_time + (measure_period_time - measure_amplitude_time) * (measure_period_time gt measure_amplitude_time)

  * figures
  let measure_from = measure_rise_at[measure_first]
  let measure_to = measure_rise_at[measure_rises - 1] - 1
  let measure_freq_mhz = 1e-6 / measure_period
  let measure_startup_us = (measure_settled - measure_start) * 1e6
  let measure_amp_i_mvpp = (vecmax(measure_x[measure_from, measure_to]) - vecmin(measure_x[measure_from, measure_to])) * 1000
  let measure_amp_q_mvpp = (vecmax(measure_y[measure_from, measure_to]) - vecmin(measure_y[measure_from, measure_to])) * 1000
  * a meas that fails makes no vector, so each is cleared first and looked for after
  if $?meas_supply
    unlet measure_supply_mean
    meas tran measure_supply_mean avg i($meas_supply) from=measure_window_start to=measure_window_end > /dev/null
    let measure_made = 0
    let measure_made = length(measure_supply_mean)
    if measure_made ne 1
      echo "error: measure.inc: the mean of i($meas_supply) over the last ten periods was not measured"
      break
    end
    let measure_active_ua = -measure_supply_mean * 1e6
  end

  * harmonics and phases over the last period of the run; with 100 points a
  * period the default grid of 200 reads a 2 % third harmonic 0.3 % low
  let measure_hz = 1 / measure_period
  set measure_fundamental = $&measure_hz
  set fourgridsize = 2048
  set polydegree = 1
  set nfreqs = 10

  * fourier numbers its vectors by its calls in the whole session, and a fourier
  * run outside this script puts this count out of step; the expected names are
  * cleared before the call, so that such a count finds no vectors
  let measure_count = $measure_fourier_count + 1
  set measure_fourier_count = $&measure_count
  unlet fourier{$measure_fourier_count}1 fourier{$measure_fourier_count}2
  fourier $measure_fundamental v(out_i) v(out_q) > /dev/null
  let measure_made = 0
  let measure_made = length(fourier{$measure_fourier_count}1) + length(fourier{$measure_fourier_count}2)
  if measure_made ne 60
    echo "error: measure.inc: no fourier{$measure_fourier_count}1 and fourier{$measure_fourier_count}2 after the fourier, whose count a fourier outside measure.inc puts out of step"
    break
  end
  let measure_thd_i_pct = thd{$measure_fourier_count}1
  let measure_thd_q_pct = thd{$measure_fourier_count}2
  let measure_quad = fourier{$measure_fourier_count}1[2][1] - fourier{$measure_fourier_count}2[2][1] - 90
  let measure_quad_deg = abs(measure_quad - 360 * ceil((measure_quad - 180) / 360))

  set meas_freq_mhz = $&measure_freq_mhz
  set meas_quad_deg = $&measure_quad_deg
  set meas_thd_i_pct = $&measure_thd_i_pct
  set meas_thd_q_pct = $&measure_thd_q_pct
  set meas_startup_us = $&measure_startup_us
  set meas_amp_i_mvpp = $&measure_amp_i_mvpp
  set meas_amp_q_mvpp = $&measure_amp_q_mvpp
  if $?meas_supply
    set meas_active_ua = $&measure_active_ua
  end

  * even and odd orders of the same fourier, harmonics 2 to 9
  let measure_i_even = 0
  let measure_i_odd = 0
  let measure_q_even = 0
  let measure_q_odd = 0
  let measure_k = 2
  while measure_k le 9
    let measure_power_i = (fourier{$measure_fourier_count}1[1][measure_k] / fourier{$measure_fourier_count}1[1][1]) ^ 2
    let measure_power_q = (fourier{$measure_fourier_count}2[1][measure_k] / fourier{$measure_fourier_count}2[1][1]) ^ 2
    if measure_k eq 2 * floor(measure_k / 2)
      let measure_i_even = measure_i_even + measure_power_i
      let measure_q_even = measure_q_even + measure_power_q
    else
      let measure_i_odd = measure_i_odd + measure_power_i
      let measure_q_odd = measure_q_odd + measure_power_q
    end
    let measure_k = measure_k + 1
  end
  let measure_thd_i_even_pct = sqrt(measure_i_even) * 100
  let measure_thd_i_odd_pct = sqrt(measure_i_odd) * 100
  let measure_thd_q_even_pct = sqrt(measure_q_even) * 100
  let measure_thd_q_odd_pct = sqrt(measure_q_odd) * 100
  set meas_thd_i_even_pct = $&measure_thd_i_even_pct
  set meas_thd_i_odd_pct = $&measure_thd_i_odd_pct
  set meas_thd_q_even_pct = $&measure_thd_q_even_pct
  set meas_thd_q_odd_pct = $&measure_thd_q_odd_pct
  set meas_ok = 1
end

* centre of the knees against the mean of out_i over the same ten periods, for a
* bench that names the upper and lower knee nodes in meas_knees
if $meas_ok = 1
  if $?meas_knees
    repeat 1
      if $#meas_knees ne 2
        echo "error: measure.inc: meas_knees must name two nodes, the upper and the lower knee, and names $#meas_knees"
        break
      end
      let measure_upper = 0
      let measure_upper = v($meas_knees[1])
      if length(measure_upper) ne measure_points
        echo "error: measure.inc: no knee v($meas_knees[1]) in the current plot"
        break
      end
      let measure_lower = 0
      let measure_lower = v($meas_knees[2])
      if length(measure_lower) ne measure_points
        echo "error: measure.inc: no knee v($meas_knees[2]) in the current plot"
        break
      end
      unlet measure_upper_mean measure_lower_mean measure_i_mean
      meas tran measure_upper_mean avg v($meas_knees[1]) from=measure_window_start to=measure_window_end > /dev/null
      meas tran measure_lower_mean avg v($meas_knees[2]) from=measure_window_start to=measure_window_end > /dev/null
      meas tran measure_i_mean avg v(out_i) from=measure_window_start to=measure_window_end > /dev/null
      let measure_made = 0
      let measure_made = length(measure_upper_mean) + length(measure_lower_mean) + length(measure_i_mean)
      if measure_made ne 3
        echo "error: measure.inc: the means of the knees and of out_i over the last ten periods were not measured"
        break
      end
      if measure_upper_mean le measure_lower_mean
        echo "error: measure.inc: the upper knee v($meas_knees[1]) lies below the lower knee v($meas_knees[2])"
        break
      end
      let measure_knee_centre = ((measure_upper_mean + measure_lower_mean) / 2 - measure_i_mean) * 1000
      set meas_knee_centre_signed_mv = $&measure_knee_centre
      let measure_knee_centre = abs(measure_knee_centre)
      set meas_knee_centre_mv = $&measure_knee_centre
      set meas_knee_ok = 1
    end
  end
end

* long work vectors, which the plot would keep
unlet measure_i measure_q measure_supply measure_late measure_above measure_t measure_x measure_y
unlet measure_t0 measure_x0 measure_edge measure_step measure_crossing measure_after measure_index
unlet measure_rise_count measure_fall_count measure_upper measure_lower

if $?meas_print
  if $meas_ok = 1
    echo "frequency_mhz = $meas_freq_mhz"
    echo "quad_error_deg = $meas_quad_deg"
    echo "thd_i_pct = $meas_thd_i_pct"
    echo "thd_q_pct = $meas_thd_q_pct"
    echo "thd_i_even_pct = $meas_thd_i_even_pct"
    echo "thd_i_odd_pct = $meas_thd_i_odd_pct"
    echo "thd_q_even_pct = $meas_thd_q_even_pct"
    echo "thd_q_odd_pct = $meas_thd_q_odd_pct"
    echo "startup_us = $meas_startup_us"
    echo "amp_i_mvpp = $meas_amp_i_mvpp"
    echo "amp_q_mvpp = $meas_amp_q_mvpp"
    if $?meas_supply
      echo "active_ua = $meas_active_ua"
    end
    if $meas_knee_ok = 1
      echo "knee_centre_mv = $meas_knee_centre_mv"
      echo "knee_centre_signed_mv = $meas_knee_centre_signed_mv"
    end
  end
end
