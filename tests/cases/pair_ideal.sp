* ideal pfet pair in weak inversion, input offset @VALUE@ on side A
.subckt diffpair_pfet_w4_l0p35_f4 ga gb da db s b
Ba s da I = 1u * exp((v(s) - v(ga) + @VALUE@) / 0.035)
Bb s db I = 1u * exp((v(s) - v(gb)) / 0.035)
.ends
