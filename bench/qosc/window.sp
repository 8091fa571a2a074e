* the VCM window's upper bound: input common mode at which a transconductor on the bias block loses 10 % of its gm at the top of the sweep
* vcm_high_mv (and vcm_low_mv): the common modes above and below 0.425 V at which gm has fallen by 10 %, with the output held at the common mode
.param fosc = 20
.include $ROOT/sizing/params.spice
Ven en 0 {vdd}
.include $ROOT/bench/qosc/held.inc
Vhigh high_node 0 {ibias_high_ua}

.control
set num_threads=1
op
let value = v(high_node) * 1e-6
alter ibias = $&value
set cm_ready = 1
.endc
.include $ROOT/bench/ota/cm_window.inc

.end
