* stand-in VCM reference: 0.425 V and taps 0.11 V either side at 1.14 V, scaled
* with vdd; every output is held at vdd in sleep and settles through @TAU@ s
.subckt vcm vdd vss en enb vbp vcm vhi vlo
Bt tc vss V = v(en, vss) > 0.6 ? v(vdd, vss) * 0.425 / 1.14 : v(vdd, vss)
Rt tc vcm 10k
Ct vcm vss {@TAU@ / 10k}
Bh vhi vss V = v(en, vss) > 0.6 ? v(vdd, vss) * 0.535 / 1.14 : v(vdd, vss)
Bl vlo vss V = v(en, vss) > 0.6 ? v(vdd, vss) * 0.315 / 1.14 : v(vdd, vss)
Rload vbp vss 1meg
.ends
