* a 21.06 um square cap_mim_m3_1 at 20 MHz, for the capacitor formula of sizing/loop.tcl
Vm top 0 dc 0.44 ac 1
XC top 0 sky130_fd_pr__cap_mim_m3_1 W=21.06 L=21.06 MF=1
.control
set num_threads=1
ac lin 1 20meg 20meg
let mim_ff = -imag(i(vm)) / (2 * pi * 20e6) * 1e15
print mim_ff
.endc
.end
