* stand-in oscillator for bench/qosc/nodecap.sp: the two MiM capacitors of the
* params file, @CI@ more on out_i and @CQ@ more on out_q, and a VCM at 0.45 V
.subckt qosc vdd vss en ibias out_i out_q
Rsense ibias vss 10k
Vcm vcm vss 0.45
XC1 out_q vss sky130_fd_pr__cap_mim_m3_1 W={c1_cap_w} L={c1_cap_l} MF=1
XC2 out_i vss sky130_fd_pr__cap_mim_m3_1 W={c2_cap_w} L={c2_cap_l} MF=1
Cxi out_i vss @CI@
Cxq out_q vss @CQ@
.ends
