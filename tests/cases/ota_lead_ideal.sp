* ideal transconductor of 10 uS per uA of bias whose output current leads the
* input through a 1 pF capacitor from input to output
.subckt ota vdd vss inp inn out vbp vcp vcn vbn
Bgm vss out I = 10u * v(vbp, vss) * v(inp, inn)
Clead inp out 1p
Rout out inn 100k
.ends
