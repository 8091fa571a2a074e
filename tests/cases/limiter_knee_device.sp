* one kit nfet_01v8_lvt of the limiter's size, 60 fingers of 4 um by 0.5 um, diode-connected at the knee current
Ik 0 d 0.8313u
XM d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=60
.control
set num_threads=1
option gmin=1e-16
op
let knee_vgs_mv = v(d) * 1000
print knee_vgs_mv
.endc
.end
