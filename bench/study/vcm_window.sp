* Vsg of an 80 um input pair side at ss cold, at the plain and the linearized top-of-sweep current (second review, case 2)
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param id = 31u
Vg g 0 0.425
Vd d 0 0.3
Is 0 s {id}
X1 d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X2 d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X3 d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X4 d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X5 d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X6 d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X7 d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X8 d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
.control
set num_threads=1
foreach current 12.5e-6 31e-6 44e-6
  alterparam id = $current
  reset
  op
  let vsg = v(s) - v(g)
  echo "id = $current"
  print vsg
end
.endc
.end
