* ideal knee diodes, junctions of equal size behind offsets of @VALUE@ V (D1) and 10 mV (D2)
.subckt limiter_w4_l0p5_f60 out lo hi b
Voffa out a @VALUE@
Da a lo knee
Voffb hi c 0.01
Db c out knee
.model knee d is=1.5e-10 n=1.35
.ends
