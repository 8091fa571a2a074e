* stand-in oscillator for bench/qosc/predict.sp: gm1 of @GM1@ S from out_i to out_q
* through a lag of @TAU1@ s, gm2 of @GM2@ S from out_q back to out_i through one of
* @TAU2@ s, @CI@ F and @CQ@ F on the nodes, @GI@ S on out_i whose current falls
* by a cubic term near 0.2 V, and @GQ@ S on out_q, about 0.6 V; en and ibias unused
.subckt qosc vdd vss en ibias out_i out_q
Vcm vcm vss 0.6
Ci out_i vss @CI@
Cq out_q vss @CQ@
Ren en vss 1g
Rib ibias vss 1g
Bin1 in1 vss V = v(out_i) - v(vcm)
R1 in1 lag1 1k
C1 lag1 vss {@TAU1@ / 1k}
Bin2 in2 vss V = v(out_q) - v(vcm)
R2 in2 lag2 1k
C2 lag2 vss {@TAU2@ / 1k}
Bq vss out_q I = @GM1@ * v(lag1)
Bi out_i vss I = @GM2@ * v(lag2) + (@GI@) * (v(out_i) - v(vcm)) * (1 - 33.333 * (v(out_i) - v(vcm)) * (v(out_i) - v(vcm)))
Gq out_q vcm out_q vcm @GQ@
.ends
