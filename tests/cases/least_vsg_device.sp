* the oscillator at the tt 20 MHz bias of the sizing, from sleep for 2 us: least
* source-gate voltage of each mirror diode M1 from the nodes (least_vsg.inc) and
* from the device's own vgs over the same ten periods, which BSIM4 reports as a
* positive source-gate voltage for an on pfet
.include $ROOT/sizing/params.spice
.param ibias = {ibias20_ua * 1u}
.param cload = 50f

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10n 0 11n {vdd})
Ibias vdd ib pwl(0 0 10n 0 11n {ibias})
Xdut vdd 0 en ib out_i out_q qosc
Cli out_i 0 {cload}
Clq out_q 0 {cload}

.control
set num_threads=1
save all @m.xdut.xgm1.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xgm2.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs]
tran 0.2n 2u 0 0.2n
set meas_start = 10n
source $ROOT/bench/qosc/measure.inc
set least_vsg = ( gm1 vdd xdut.xgm1.x gm2 vdd xdut.xgm2.x )
source $ROOT/bench/qosc/least_vsg.inc
let window = (time ge measure_window_start) * (time le measure_window_end)
let device_gm1_mv = vecmin(@m.xdut.xgm1.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs] * 1000 + 1e9 * (1 - window))
let device_gm2_mv = vecmin(@m.xdut.xgm2.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs] * 1000 + 1e9 * (1 - window))
print device_gm1_mv device_gm2_mv
.endc

.end
