* a growing sine for bench/qosc/growth.inc: out_i = 0.5 V + @A0@ exp(@SIGMA@ t)
* sin(2 pi 20 MHz t + pi / 4) over 1 us at 1000 points a period, with the case's settings
@I_SOURCE@
Vq out_q 0 0.5

.control
set num_threads=1
tran 0.05n 1u 0 0.05n
set growth_level = 0.5
set growth_ceiling = 0.04
@CASE@
source $ROOT/bench/qosc/growth.inc
echo "growth_ok is $growth_ok"
if $growth_ok = 1
  echo "growth_rate = $growth_rate"
  echo "growth_peaks = $growth_peaks"
  echo "growth_mhz = $growth_mhz"
end
.endc

.end
