# matched MiM capacitor pair, cap_mim_m3_1
#
# one row of units on one metal3 bottom plate.  A units take a metal4 strap up
# to the A bus above the row and B units one down to the B bus below, so that
# a half turn of the cell maps A onto B wherever the order allows it.

namespace eval mimcap {
    variable ports {ta tb bot}
    variable model sky130_fd_pr__cap_mim_m3_1

    # Magic draws the via3 cuts 60 nm inside the contact area, so the area
    # sits 200 nm inside the capm edge (capm.4 0.14 to the cuts, with margin,
    # as Magic's own generator) and metal4 covers it by 5 nm (met4.3 0.065)
    variable contact_in 200
    variable top_over 5

    # bottom plate beyond the capm (capm.3 0.14); units spaced as two plates
    # of their own would be (capm.2b 1.2, wider than capm.2a 0.84)
    variable plate_in 140
    variable plate_gap 1200

    # straps and buses in metal4, the buses clear of the plate
    variable strap_w 1000
    variable bus_h 1000
    variable bus_gap 400

    variable label_size 500
}

# order of the 2U units in the row: A and B have one centroid, and the order
# read backwards is the same with A and B exchanged, so the cell is
# point-symmetric.  U = 1 cannot share a centroid, and U = 2 cannot have both,
# so ABBA is used there.
proc mimcap::order {units} {
    if {$units == 1} {
        return {A B}
    }
    if {$units == 2} {
        return {A B B A}
    }
    set count [expr {2 * $units}]
    set best {}
    set best_run 0
    for {set mask 0} {$mask < (1 << $units)} {incr mask} {
        set order [lrepeat $count B]
        for {set k 0} {$k < $units} {incr k} {
            set left [expr {($mask >> $k) & 1}]
            set at [expr {$left ? $k : $count - 1 - $k}]
            lset order $at A
            lset order [expr {$count - 1 - $at}] B
        }
        if {[lindex $order 0] ne "A" || abs([arrange::centroid $order A] - [arrange::centroid $order B]) > 1e-9} {
            continue
        }
        set run [longest_run $order]
        if {$best eq "" || $run < $best_run} {
            set best $order
            set best_run $run
        }
    }
    return $best
}

proc mimcap::longest_run {order} {
    set longest 0
    set run 0
    set previous {}
    foreach letter $order {
        set run [expr {$letter eq $previous ? $run + 1 : 1}]
        set longest [expr {max($longest, $run)}]
        set previous $letter
    }
    return $longest
}

proc mimcap::plan {params} {
    variable ports
    variable plate_in
    variable plate_gap
    set w [cellname::nm [dict get $params w] W]
    set l [cellname::nm [dict get $params l] L]
    set pitch [expr {$w + $plate_gap + 2 * $plate_in}]
    set order [order [dict get $params units]]
    set units {}
    set x 0
    set counts {A 0 B 0}
    foreach letter $order {
        dict incr counts $letter
        lappend units [dict create side $letter index [dict get $counts $letter] x $x]
        incr x $pitch
    }
    return [dict create name [dict get $params name] w $w l $l pitch $pitch \
        order $order units $units ports $ports nets {A ta B tb}]
}

proc mimcap::netlist {params} {
    variable model
    set plan [plan $params]
    set w [format %g [expr {[dict get $plan w] / 1000.0}]]
    set l [format %g [expr {[dict get $plan l] / 1000.0}]]
    set text ".subckt [dict get $plan name] [dict get $plan ports]\n"
    foreach side {A B} {
        foreach unit [dict get $plan units] {
            if {[dict get $unit side] eq $side} {
                append text "X$side[dict get $unit index] [dict get $plan nets $side] bot $model w=$w l=$l\n"
            }
        }
    }
    append text ".ends\n"
    return $text
}

proc mimcap::draw {params} {
    variable contact_in
    variable top_over
    variable plate_in
    variable strap_w
    variable bus_h
    variable bus_gap
    variable label_size
    set plan [plan $params]
    set w [dict get $plan w]
    set l [dict get $plan l]
    set units [dict get $plan units]
    set length [expr {[dict get [lindex $units end] x] + $w}]
    row::place 0 0

    # bottom plate first: capm and its contact replace metal3 where they go
    row::paint_box m3 -$plate_in -$plate_in [expr {$length + $plate_in}] [expr {$l + $plate_in}]

    # units, top plate contact and metal4
    set top [expr {$l - $contact_in + $top_over}]
    set bottom [expr {$contact_in - $top_over}]
    set up [expr {$l + $plate_in + $bus_gap}]
    set down [expr {-$plate_in - $bus_gap}]
    foreach unit $units {
        set x [dict get $unit x]
        row::paint_box mimcap $x 0 [expr {$x + $w}] $l
        row::paint_box mimcc [expr {$x + $contact_in}] $contact_in [expr {$x + $w - $contact_in}] [expr {$l - $contact_in}]
        row::paint_box m4 [expr {$x + $contact_in - $top_over}] $bottom [expr {$x + $w - $contact_in + $top_over}] $top

        # strap from the middle of the unit to its own bus
        set middle [expr {$x + 5 * ($w / 10)}]
        set x1 [expr {$middle - $strap_w / 2}]
        set x2 [expr {$x1 + $strap_w}]
        if {[dict get $unit side] eq "A"} {
            row::paint_box m4 $x1 [expr {$top - $strap_w}] $x2 $up
        } else {
            row::paint_box m4 $x1 $down $x2 [expr {$bottom + $strap_w}]
        }
    }

    # both buses run the whole row
    set first [expr {5 * ($w / 10) - $strap_w / 2}]
    set last [expr {$length - $first}]
    set bus_a [list $first $up $last [expr {$up + $bus_h}]]
    set bus_b [list $first [expr {$down - $bus_h}] $last $down]
    row::paint_box m4 {*}$bus_a
    row::paint_box m4 {*}$bus_b

    # ta and tb at opposite ends, bot in the middle gap, the cell's centre
    set centre [expr {5 * ($length / 10)}]
    set height [expr {5 * ($l / 10)}]
    set half [expr {$label_size / 2}]
    row::pin ta m4 [list $first $up [expr {$first + $strap_w}] [expr {$up + $bus_h}]] 1
    row::pin tb m4 [list [expr {$last - $strap_w}] [expr {$down - $bus_h}] $last $down] 2
    row::pin bot m3 [list [expr {$centre - $half}] [expr {$height - $half}] [expr {$centre + $half}] [expr {$height + $half}]] 3
}
