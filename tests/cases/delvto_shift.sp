* delvto of one nfet and one pfet against a shift of their gates
Vdd vdd 0 1.2
Vgn gn 0 0.6
Vdn dn 0 0.6
XN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 m=1
Vgp gp 0 0.6
Vdp dp 0 0.6
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 m=1

.control
set num_threads=1
op
let value = i(vdn)
set n_rest = $&value
let value = i(vdp)
set p_rest = $&value

* 10 mV of delvto on both
alter @m.xn.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.01
alter @m.xp.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.01
op
let value = i(vdn)
set n_delvto = $&value
let value = i(vdp)
set p_delvto = $&value
let n_read_mv = @m.xn.msky130_fd_pr__nfet_01v8_lvt[delvto] * 1000
let p_read_mv = @m.xp.msky130_fd_pr__pfet_01v8_lvt[delvto] * 1000
print n_read_mv p_read_mv

* 10 mV less on both gates
alter @m.xn.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xp.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter vgn dc = 0.59
alter vgp dc = 0.59
op
let value = i(vdn)
set n_gate = $&value
let value = i(vdp)
set p_gate = $&value

* each current's change by delvto over its change by the gate
let n_ratio = ($n_delvto - $n_rest) / ($n_gate - $n_rest)
let p_ratio = ($p_delvto - $p_rest) / ($p_gate - $p_rest)
print n_ratio p_ratio
.endc
.end
