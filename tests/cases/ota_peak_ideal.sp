* stand-in transconductor whose gm peaks at @PEAK@ uA of bias and falls above it,
* gm = @SLOPE@ uS per uA x ibias / (1 + (ibias / @PEAK@)^2), so the peak is
* @SLOPE@ x @PEAK@ / 2 uS
.subckt ota vdd vss inp inn out vbp vcp vcn vbn
Bgm vss out I = @SLOPE@u * v(vbp, vss) / (1 + (v(vbp, vss) / @PEAK@) * (v(vbp, vss) / @PEAK@)) * v(inp, inn)
Rout out inn 200k
.ends
