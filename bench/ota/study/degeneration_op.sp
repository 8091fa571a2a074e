* voltages across the triode degeneration of bench/ota/study/degenerated.spice at 0 and +-amplitude
.include $ROOT/bench/ota/held.inc
.param amplitude = 0.1
Vamplitude amplitude_node 0 {amplitude}

.control
set num_threads=1
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 0
  op
  let value = v(amplitude_node)
  set amplitude = $&value
  let width = @m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt[w] * 1e6
  let gds_us_per_um = @m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6 / width
  let threshold_mv = abs(@m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt[vth]) * 1e3
  print gds_us_per_um
  print threshold_mv

  * x3 sits on the inp side, x4 on the inn side
  let value = -$amplitude
  set low = $&value
  foreach level $low 0 $amplitude
    alter Vin dc = $level
    op
    let input_mv = $level * 1e3
    let across_x3_mv = (v(xdut.sa) - v(xdut.mid)) * 1e3
    let across_x4_mv = (v(xdut.mid) - v(xdut.sb)) * 1e3
    let vsg_x3_mv = (v(xdut.sa) - v(inp)) * 1e3
    let vsg_x4_mv = (v(xdut.sb) - v(cm)) * 1e3
    print input_mv across_x3_mv across_x4_mv vsg_x3_mv vsg_x4_mv
  end
end
.endc

.end
