* ideal transconductor of 10 uS per uA of bias, input offset @OFFSET@ V,
* output resistance @RO@ ohm
.subckt ota vdd vss inp inn out vbp vcp vcn vbn
Bgm vss out I = 10u * v(vbp, vss) * (v(inp, inn) - @OFFSET@)
Rout out inn @RO@
.ends
