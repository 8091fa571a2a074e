* ideal transconductor of 10 uS per uA of bias whose output current is vt tanh(v / vt)
* of the input v, with vt = @VT_POSITIVE@ V above zero and @VT_NEGATIVE@ V below
.subckt ota vdd vss inp inn out vbp vcp vcn vbn
Bgm vss out I = 10u * v(vbp, vss) * (v(inp, inn) > 0
+ ? @VT_POSITIVE@ * tanh(v(inp, inn) / @VT_POSITIVE@)
+ : @VT_NEGATIVE@ * tanh(v(inp, inn) / @VT_NEGATIVE@))
Rout out inn 1meg
.ends
