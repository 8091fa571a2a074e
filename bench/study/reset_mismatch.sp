* does reset draw a new mismatch sample in plain ngspice (second review, case 4)
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include @NETLIST@
Vdd vdd 0 1.2
Itail vdd s 25u
Vcm cm 0 0.425
Vid ga cm 0
Vgb gb cm 0
Vda da 0 0.3
Vdb db 0 0.3
Xdut ga gb da db s s diffpair_pfet_w4_l0p35_f4
.control
set num_threads=1
setseed 11
reset
op
let e1 = i(vda) - i(vdb)
print e1
setseed 11
reset
op
let e2 = i(vda) - i(vdb)
print e2
reset
op
let e3 = i(vda) - i(vdb)
print e3
.endc
.end
