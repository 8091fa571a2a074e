* stand-in bias block: vbp in volts is the bias current in uA, enb the complement of en
.subckt bias vdd vss en ibias enb vbp vcp vcn
Rsense ibias vss 1meg
Ebp vbp vss ibias vss 1
Benb enb vss V = v(vdd, vss) - v(en, vss)
Rcp vcp vss 1meg
Rcn vcn vss 1meg
.ends
