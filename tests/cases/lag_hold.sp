* the loop's VCM at ibias point_ua (uA), and the drain capacitance of a hold switch
* at that VCM from the model's own overlap, junction and intrinsic terms
.include $ROOT/sizing/params.spice
.include $ROOT/bench/qosc/held_nodes.inc

Vpoint point_node 0 {point_ua}
Vhold hold 0 dc 0.44
Xhold hold en vdd vdd sky130_fd_pr__pfet_01v8_lvt L={hold_l} W={hold_w} nf={hold_nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let value = v(point_node) * 1e-6
alter ibias = $&value
op

* held nodes and the switch's drain at the loop's VCM
let vcm = v(xdut.vcm)
alter vi dc = $&vcm
alter vq dc = $&vcm
alter vhold dc = $&vcm
op
let value = v(xdut.vcm) * 1000
echo "loop_vcm_mv = $&value"

set d = @m.xhold.msky130_fd_pr__pfet_01v8_lvt
let value = ({$d}[cgdo] + {$d}[capbd] + {$d}[cdd]) * 1e15
echo "hold_drain_ff = $&value"
.endc
.end
