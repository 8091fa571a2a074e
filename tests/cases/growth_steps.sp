* a growing sine that bench/qosc/growth.inc fits, then changed by the case and fitted again in the same session
.param amplitude = 0.002
.param frequency = 20e6
Bi out_i 0 V = 0.5 + amplitude * exp(5e6 * time) * sin(2 * 3.141592653589793 * frequency * time + 3.141592653589793 / 4)
Vq out_q 0 0.5

.control
set num_threads=1
tran 0.05n 1u 0 0.05n
set growth_level = 0.5
set growth_ceiling = 0.04
source $ROOT/bench/qosc/growth.inc
echo "first call growth_ok is $growth_ok"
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
