* ideal transconductor of 10 uS per uA of bias whose gm holds only while the output
* is between @LOW@ V and @HIGH@ V from vcm = 0.425 V; each edge is a tanh step
* 4 mV wide, so gm is down 10 % at 4.4 mV inside it
.subckt ota vdd vss inp inn out vbp vcp vcn vbn
Bgm vss out I = 10u * v(vbp, vss) * v(inp, inn)
+ * 0.5 * (1 + tanh((v(out, vss) - (0.425 + @LOW@)) / 4m))
+ * 0.5 * (1 - tanh((v(out, vss) - (0.425 + @HIGH@)) / 4m))
Rout out inn 1meg
.ends
