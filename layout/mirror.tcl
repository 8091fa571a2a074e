# ratioed current mirror, m:n units interdigitated in one row
#
# every gate joins one poly bar on the source side, led out on the left as
# port g; the diode connection (g to din) belongs to the circuit above, so
# that a cascoded mirror can use the same cell.

namespace eval mirror {
    variable ports {g din dout s b}
    variable pad_gap 150
}

proc mirror::plan {params} {
    variable ports
    set w [cellname::nm [dict get $params w] W]
    set l [cellname::nm [dict get $params l] L]
    set unit [dict get $params unit]
    lassign [arrange::row [expr {[dict get $params m] * $unit}] [expr {[dict get $params n] * $unit}]] start gates
    set row [dict create start $start gates $gates offset 0 flip 0 \
        bars {{source {A B}}} w $w l $l device [dict get $params device] \
        tracks {drain {DA DB} source S}]
    return [dict create name [dict get $params name] device [dict get $params device] \
        w $w l $l rows [list $row] ports $ports body b \
        nets {DA din DB dout S s} gate_nets {A g B g}]
}

proc mirror::netlist {params} {
    return [row::netlist [plan $params]]
}

proc mirror::draw {params} {
    variable pad_gap
    set plan [plan $params]
    set row [lindex [dict get $plan rows] 0]
    row::place 0 0
    set result [row::draw $row]
    set length [dict get $result length]

    set g [row::gate_pad [dict get $result buses source] [expr {15 - $pad_gap - 145}]]
    set tracks [dict get $result tracks]
    set tap [row::tap [dict get $plan device] [lindex $g 0] [expr {$length - 15 + $pad_gap}] \
        [expr {[lindex [dict get $tracks S] 1] - 220}]]
    row::well [dict get $plan device] [list $tap [dict get $result diffusion]]

    row::pin g m1 $g 1
    row::pin din m2 [dict get $tracks DA] 2
    row::pin dout m2 [dict get $tracks DB] 3
    row::pin s m2 [dict get $tracks S] 4
    row::pin b m1 $tap 5
}
