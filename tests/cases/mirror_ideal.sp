* ideal pfet mirror whose output is off by a fraction @VALUE@
.subckt mirror_pfet_w2_l0p5_u2_r1x1 g din dout s b
Bin s din I = 0.1u * exp((v(s) - v(g)) / 0.035)
Bout s dout I = 0.1u * (1 + @VALUE@) * exp((v(s) - v(g)) / 0.035)
.ends
