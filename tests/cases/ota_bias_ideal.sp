* stand-in transconductor bias: vbp in volts is the bias current in uA
.subckt ota_bias vdd vss ibias vbp vcp vcn vbn
Rsense ibias vss 1meg
Ebp vbp vss ibias vss 1
Rcp vcp vss 1meg
Rcn vcn vss 1meg
Rbn vbn vss 1meg
.ends
