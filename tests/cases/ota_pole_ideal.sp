* ideal transconductor of 10 uS per uA of bias whose output current has a single
* pole at @POLE@ Hz, output resistance @RO@ ohm
.subckt ota vdd vss inp inn out vbp vcp vcn vbn
Bgm vss core I = 10u * v(vbp, vss) * v(inp, inn)
Rcore core vss 1k
Ccore core vss {1 / (2 * 3.141592653589793 * 1k * @POLE@)}
Gread vss out core vss 1m
Rout out inn @RO@
.ends
