* stand-in limiter: references 0.30 V from their taps, reached through @TAU@ s from
* 0.9 V (vref_l) and vdd (vref_h) at wake; after 1 us they carry sines of @MOVE_L@
* and @MOVE_H@ V at 20 MHz; each knee diode passes 1 uA at 0.30 V plus 30 mV per e;
* the replica nodes a and s sit @REPLICA_HI@ and @REPLICA_LO@ V beyond 0.30 V from
* the references, and a line of @REPLICA@ (*) leaves them out
.subckt limiter vdd vss en vbp vhi vlo out_i
Btl tl vss V = v(en, vss) > 0.6 ? v(vhi, vss) - 0.30 + (time > 1u ? @MOVE_L@ * sin(2 * pi * 20e6 * time) : 0) : 0.9
Rl tl vref_l 10k
Cl vref_l vss {@TAU@ / 10k}
Bth th vss V = v(en, vss) > 0.6 ? v(vlo, vss) + 0.30 + (time > 1u ? @MOVE_H@ * sin(2 * pi * 20e6 * time) : 0) : v(vdd, vss)
Rh th vref_h 10k
Ch vref_h vss {@TAU@ / 10k}
Bd1 out_i vss I = 1u * exp(min(v(out_i, vref_l) - 0.30, 0.3) / 0.03)
Bd2 vss out_i I = 1u * exp(min(v(vref_h, out_i) - 0.30, 0.3) / 0.03)
@REPLICA@Ba a vss V = v(vref_l, vss) + 0.30 + @REPLICA_HI@
@REPLICA@Bs s vss V = v(vref_h, vss) - 0.30 - @REPLICA_LO@
Rload vbp vss 1meg
.ends
