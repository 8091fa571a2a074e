*ng_script
* growth rate of a small start: the half-cycle peaks of v(out_i) about
* growth_level (V), from the first whole half-cycle to the last one before a peak
* exceeds growth_ceiling (V), and a least-squares line through their logarithms;
* leaves growth_ok (1 when four or more peaks were fitted), growth_rate (1/s),
* growth_peaks and growth_mhz (from the crossings of the fitted half-cycles)
unset growth_rate growth_peaks growth_mhz
set growth_ok = 0

repeat 1

  * inputs; a failed let keeps the value set before it
  if $?growth_level = 0
    echo "error: growth.inc: growth_level is not set"
    break
  end
  if $?growth_ceiling = 0
    echo "error: growth.inc: growth_ceiling is not set"
    break
  end
  let growth_centre = vector(2)
  let growth_centre = $growth_level
  if length(growth_centre) ne 1
    echo "error: growth.inc: growth_level $growth_level is not a number"
    break
  end
  let growth_limit = vector(2)
  let growth_limit = $growth_ceiling
  if length(growth_limit) ne 1 or vecmin(growth_limit) le 0
    echo "error: growth.inc: growth_ceiling $growth_ceiling is not a number above 0"
    break
  end
  let growth_points = 0
  let growth_points = length(time)
  if growth_points lt 10
    echo "error: growth.inc: no run of 10 points or more in the current plot"
    break
  end
  let growth_x = 0
  let growth_x = v(out_i) - growth_centre
  if length(growth_x) ne growth_points
    echo "error: growth.inc: no v(out_i) in the current plot"
    break
  end

  * crossings of the level, on the points after the first, of a swing of 1 mV or more
  if vecmax(abs(growth_x)) lt 1e-3
    echo "growth: out_i keeps within 1 mV of growth_level throughout the run"
    break
  end
  let growth_last = growth_points - 1
  let growth_above = growth_x ge 0
  let growth_t = time[1, growth_last]
  let growth_y = growth_x[1, growth_last]
  let growth_t0 = time[0, growth_last - 1]
  let growth_y0 = growth_x[0, growth_last - 1]
  let growth_step = abs(growth_above[1, growth_last] - growth_above[0, growth_last - 1])
  let growth_crossing = growth_t0 - growth_y0 * (growth_t - growth_t0) / (growth_step * (growth_y - growth_y0) + 1 - growth_step)
  let growth_index = vector(growth_last) + 1
  let growth_count = floor(avg(growth_step) * growth_index + 0.5)
  let growth_halves = growth_count[growth_last - 1] - 1
  if growth_halves lt 5
    echo "growth: $&growth_halves whole half-cycles in the run, fewer than 5"
    break
  end

  * peaks of the whole half-cycles, up to the first above the ceiling
  let growth_peak = vector(growth_halves)
  let growth_peak_time = vector(growth_halves)
  let growth_first_crossing = vecmax(growth_crossing * (growth_step * (growth_count eq 1)))
  let growth_used = 0
  let growth_k = 0
  while growth_k lt growth_halves
    let growth_in = growth_count eq (growth_k + 1)
    let growth_size = vecmax(abs(growth_y) * growth_in)
    if growth_size gt growth_limit
      break
    end
    let growth_peak[growth_k] = growth_size
    let growth_peak_time[growth_k] = vecmin(growth_t + 1 * (abs(growth_y) * growth_in ne growth_size))
    let growth_end_crossing = vecmax(growth_crossing * (growth_step * (growth_count eq (growth_k + 2))))
    let growth_used = growth_k + 1
    let growth_k = growth_k + 1
  end
  if growth_used lt 4
    echo "growth: $&growth_used half-cycle peaks under the ceiling of $growth_ceiling V, fewer than 4"
    break
  end

  * least-squares line through ln(peak) against time; a half-cycle held exactly
  * on the level has a peak of 0 V, whose logarithm would turn the fit to nan
  let growth_zero = floor(mean(growth_peak[0, growth_used - 1] le 0) * growth_used + 0.5)
  if growth_zero gt 0
    echo "growth: $&growth_zero of the fitted half-cycle peaks lie on growth_level, where the logarithm fails"
    break
  end
  let growth_tp = growth_peak_time[0, growth_used - 1]
  let growth_lp = ln(growth_peak[0, growth_used - 1])
  let growth_dt = growth_tp - mean(growth_tp)
  let growth_rate_value = mean(growth_dt * (growth_lp - mean(growth_lp))) / mean(growth_dt * growth_dt)
  let growth_mhz_value = growth_used / (2 * (growth_end_crossing - growth_first_crossing)) * 1e-6

  set growth_rate = $&growth_rate_value
  set growth_peaks = $&growth_used
  set growth_mhz = $&growth_mhz_value
  set growth_ok = 1
end

* long work vectors, which the plot would keep
unlet growth_x growth_above growth_t growth_y growth_t0 growth_y0 growth_step growth_crossing
unlet growth_index growth_count growth_in
