# common-centroid differential pair
#
# two fingers per side: one row, ABBA.  Four or more: two rows, ABBA over
# BAAB, sharing the source track between them.  Gate A leaves on the left
# and gate B on the right; with two rows each gate and drain is strapped
# from row to row at its own end.

namespace eval diffpair {
    variable ports {ga gb da db s b}

    # clearances of the gate pads and straps at the ends of the rows
    variable pad_gap 150
    variable strap_gap 140
    variable strap_w 260
}

proc diffpair::plan {params} {
    variable ports
    set fingers [dict get $params fingers]
    set w [cellname::nm [dict get $params w] W]
    set l [cellname::nm [dict get $params l] L]

    # the second row, flipped, puts its source track on the first row's, and
    # takes the drain tracks in the other order, so that both sides have one
    # near and one far track and straps of equal length
    set row_offset [expr {-(2 * $row::track_at + $row::track_h)}]
    set tracks {drain {DA DB} source S}
    set swapped {drain {DB DA} source S}

    if {$fingers == 2} {
        lassign [arrange::row 2 2] start gates
        set rows [list [dict create start $start gates $gates offset 0 flip 0 tracks $tracks \
            bars {{drain {A}} {source {B}}}]]
    } else {
        lassign [arrange::row [expr {$fingers / 2}] [expr {$fingers / 2}]] start gates
        set end [lindex $gates 0]
        set middle [expr {$end eq "A" ? "B" : "A"}]
        set rows [list \
            [dict create start $start gates $gates offset 0 flip 0 tracks $tracks \
                bars [list [list drain $end] [list source $middle]]] \
            [dict create start $start gates [arrange::swapped $gates] offset $row_offset flip 1 \
                tracks $swapped bars [list [list drain $middle] [list source $end]]]]
    }

    set plan [dict create name [dict get $params name] device [dict get $params device] \
        w $w l $l rows {} ports $ports body b \
        nets {DA da DB db S s} gate_nets {A ga B gb}]
    foreach row $rows {
        dict set row w $w
        dict set row l $l
        dict set row device [dict get $params device]
        dict lappend plan rows $row
    }
    return $plan
}

proc diffpair::netlist {params} {
    return [row::netlist [plan $params]]
}

proc diffpair::draw {params} {
    variable pad_gap
    variable strap_gap
    variable strap_w
    set plan [plan $params]

    set drawn {}
    foreach row [dict get $plan rows] {
        row::place [dict get $row offset] [dict get $row flip]
        set result [row::draw $row]
        dict set result bars [dict get $row bars]
        lappend drawn $result
    }
    set length [dict get [lindex $drawn 0] length]

    # gate pads beyond the outer strips, A on the left, B on the right
    set left [expr {15 - $pad_gap - 145}]
    set right [expr {$length - 15 + $pad_gap + 145}]
    set pads {}
    foreach result $drawn {
        foreach bar [dict get $result bars] {
            lassign $bar side letters
            set x [expr {$letters eq "A" ? $left : $right}]
            dict lappend pads $letters [row::gate_pad [dict get $result buses $side] $x]
        }
    }

    set first [lindex $drawn 0]
    set ga [lindex [dict get $pads A] 0]
    set gb [lindex [dict get $pads B] 0]
    set da [dict get $first tracks DA]
    set db [dict get $first tracks DB]
    set edge_left [lindex $ga 0]
    set edge_right [lindex $gb 2]

    if {[llength $drawn] == 2} {
        set second [lindex $drawn 1]
        foreach letter {A B} {
            lassign [dict get $pads $letter] one two
            row::paint_box m1 [lindex $one 0] [expr {min([lindex $one 1], [lindex $two 1])}] \
                [lindex $one 2] [expr {max([lindex $one 3], [lindex $two 3])}]
        }

        # drain straps outside the gate pads
        set x1 [expr {[lindex $ga 0] - $strap_gap - $strap_w}]
        set x2 [expr {[lindex $gb 2] + $strap_gap}]
        foreach {net x} [list DA $x1 DB $x2] {
            set top [dict get $first tracks $net]
            set bottom [dict get $second tracks $net]
            set xa $x
            set xb [expr {$x + $strap_w}]
            row::paint_box m1 $xa [lindex $bottom 1] $xb [lindex $top 3]
            foreach track [list $top $bottom] {
                lassign $track tx1 ty1 tx2 ty2
                row::paint_box m2 [expr {min($xa, $tx1)}] $ty1 [expr {max($xb, $tx2)}] $ty2
                row::paint_box via1 $xa [expr {$ty1 + 30}] $xb [expr {$ty2 - 30}]
            }
        }
        set edge_left $x1
        set edge_right [expr {$x2 + $strap_w}]
    }

    # tap under the lowest track
    set low 0
    foreach result $drawn {
        dict for {net track} [dict get $result tracks] {
            set low [expr {min($low, [lindex $track 1])}]
        }
    }
    set tap [row::tap [dict get $plan device] $edge_left $edge_right [expr {$low - 220}]]

    set boxes [list $tap]
    foreach result $drawn {
        lappend boxes [dict get $result diffusion]
    }
    row::well [dict get $plan device] $boxes

    row::pin ga m1 $ga 1
    row::pin gb m1 $gb 2
    row::pin da m2 $da 3
    row::pin db m2 $db 4
    row::pin s m2 [dict get $first tracks S] 5
    row::pin b m1 $tap 6
}
