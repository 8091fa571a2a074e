* transconductor gm against the input common mode, at the bias of fosc found at vcm 0.425 V
* vcm_high_mv and vcm_low_mv: the common modes, above and below 0.425 V, at which gm
* has fallen by 10 %, with the output held at the common mode
.include $ROOT/bench/ota/held.inc

.control
set num_threads=1
.endc
.include $ROOT/bench/ota/search.inc
.control
if $search_failed = 0
  set cm_ready = 1
end
.endc
.include $ROOT/bench/ota/cm_window.inc

.end
