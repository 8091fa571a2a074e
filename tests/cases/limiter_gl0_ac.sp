* limiter rest conductance at ibias 8 uA from an ac run at 1 kHz, a second method against the dc slope of sizing/limiter.tbl
.param fosc = 20
Ven en 0 {vdd}
.include $ROOT/bench/qosc/held.inc
Xvcm vdd 0 en enb vbp vcm vhi vlo vcm
Vo oi vcm dc 0 ac 1
Xlim vdd 0 en vbp vhi vlo oi limiter

.control
set num_threads=1
alter ibias = 8u
ac lin 1 1k 1k
let gl0_ac_us = -real(i(vo)) * 1e6
print gl0_ac_us
.endc

.end
