* stand-in oscillator for bench/qosc/run20.sp: an ideal two-integrator loop whose
* integrators give 2 pi @FMHZ@ MHz x 1 pF at @IBIAS20@ A of ibias and follow
* ibias^@POWER@, times @DRIFT@ after 1.6 us; excess @EPSILON@ held back by a cubic
* term near 0.2 V, held at vdd in sleep, and a supply that draws 100 uA plus 10
* ibias while enabled
.subckt qosc vdd vss en ibias out_i out_q
Rsense ibias vss 10k
Vcm vcm vss 0.6
Ci out_i vss 1p
Cq out_q vss 1p
Bgm gm vss V = v(en, vss) > 0.6 ? 2 * 3.141592653589793 * @FMHZ@e6 * 1e-12 * pow(max(v(ibias, vss), 1e-6) / (@IBIAS20@ * 1e4), @POWER@) * (time > 1.6e-6 ? @DRIFT@ : 1) : 0
Bq vss out_q I = v(gm) * (v(out_i) - v(vcm))
Bi vss out_i I = v(gm) * ((@EPSILON@) * (v(out_i) - v(vcm)) * (1 - 33.333 * (v(out_i) - v(vcm)) * (v(out_i) - v(vcm))) - (v(out_q) - v(vcm)))
Bhold_i vss out_i I = v(en, vss) > 0.6 ? 0 : 1e-3 * (v(vdd, vss) - v(out_i))
Bhold_q vss out_q I = v(en, vss) > 0.6 ? 0 : 1e-3 * (v(vdd, vss) - v(out_q))
Bsupply vdd vss I = v(en, vss) > 0.6 ? 100e-6 + 1e-5 * v(ibias, vss) : 0
.ends
