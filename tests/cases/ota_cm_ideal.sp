* ideal transconductor of 10 uS per uA of bias whose gm halves once inn leaves
* the range @LOW@ to @HIGH@ V
.subckt ota vdd vss inp inn out vbp vcp vcn vbn
Bgm vss out I = 10u * v(vbp, vss) * v(inp, inn) * ((v(inn, vss) > @LOW@ && v(inn, vss) < @HIGH@) ? 1 : 0.5)
Rout out inn 1g
.ends
