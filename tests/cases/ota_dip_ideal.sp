* stand-in transconductor whose gm rises at 10 uS per uA up to 200 uS at 20 uA,
* falls to 100 uS at 30 uA and rises again at 10 uS per uA
.subckt ota vdd vss inp inn out vbp vcp vcn vbn
Bgm vss out I = 1u * (v(vbp, vss) < 20 ? 10 * v(vbp, vss) : (v(vbp, vss) < 30 ? 400 - 10 * v(vbp, vss) : 10 * v(vbp, vss) - 200)) * v(inp, inn)
Rout out inn 200k
.ends
