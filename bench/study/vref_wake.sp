* wake-up of the upper-knee reference VREF_L with 1 pF and a 0.5 uA sink (second review, case 1)
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.param ion = 0.5u
Vknee knee 0 0.525
Vout out_i 0 pwl(0 @VDD@ 10n 0.425)
Cdecouple vref 0 1p
Isink vref 0 pwl(0 0 10n {ion})
XR1 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XR2 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XR3 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XR4 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XR5 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XR6 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XR7 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XR8 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XR9 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XR10 knee knee vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD1 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD2 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD3 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD4 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD5 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD6 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD7 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD8 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD9 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XD10 out_i out_i vref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
.control
set num_threads=1
tran 1n 4u
let start = vref[0]
let final = vref[length(vref) - 1]
print start final
let target = final + 0.01
meas tran settled when vref=$&target fall=last
.endc
.end
