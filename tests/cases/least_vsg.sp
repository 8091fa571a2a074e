* ideal I and Q nodes with two stand-in mirror gates under a 1.2 V source, for
* bench/qosc/least_vsg.inc; g1 and g2 carry sines of @SWING1@ and @SWING2@ V about
* 0.9 V, and each dips to 1.15 V between 0.3 and 0.4 us, before the measured periods
Vsource src 0 1.2
Bi out_i 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time)
Bq out_q 0 V = 0.6 + 0.2 * sin(2 * 3.141592653589793 * 20e6 * time - 87 * 3.141592653589793 / 180)
Bg1 g1 0 V = 0.9 + @SWING1@ * sin(2 * 3.141592653589793 * 20e6 * time + 0.4) + (time > 0.3u && time < 0.4u ? 0.25 : 0)
Bg2 g2 0 V = 0.9 + @SWING2@ * cos(2 * 3.141592653589793 * 20e6 * time) + (time > 0.3u && time < 0.4u ? 0.25 : 0)

.control
set num_threads=1
tran 0.1n 1.5u 0 0.1n
set meas_start = 10n
@CASE@
source $ROOT/bench/qosc/measure.inc
@LEAST@
source $ROOT/bench/qosc/least_vsg.inc
echo "least_vsg_ok is $least_vsg_ok"
.endc

.end
