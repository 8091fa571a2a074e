# transistor rows in Magic, shared by the diffpair and the mirror
#
# all sizes in nm; one row is drawn in its own frame (y = 0 at the bottom
# edge of the diffusion, drain side up) and placed by an offset and a flip

namespace eval row {
    # contact strip between two gates: licon, 60 nm to each gate
    variable strip 290
    variable cut 170
    variable cut_in 60

    # two contact columns in one strip, mcon 190 nm apart
    variable column_pitch 360

    # metal1 over a strip, 260 nm wide for one column, enough to enclose a via1
    variable m1_in 15

    # distances from the diffusion edge outward
    variable bar_at 340
    variable bar_h 330
    variable dummy_at 880
    variable track_at 1200
    variable track_h 320
    variable track_gap 200

    variable oy 0
    variable sy 1

    # every pin drawn in this session, {name layer rect index}, and the
    # extent of all paint
    variable pins {}
    variable extent {}
}

proc row::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc row::global_y {y} {
    variable oy
    variable sy
    return [expr {$oy + $sy * $y}]
}

proc row::global_box {x1 y1 x2 y2} {
    set ya [global_y $y1]
    set yb [global_y $y2]
    return [list [expr {min($x1, $x2)}] [expr {min($ya, $yb)}] [expr {max($x1, $x2)}] [expr {max($ya, $yb)}]]
}

proc row::paint_box {type x1 y1 x2 y2} {
    variable extent
    lassign [global_box $x1 $y1 $x2 $y2] xa ya xb yb
    if {$extent eq ""} {
        set extent [list $xa $ya $xb $yb]
    } else {
        lassign $extent ea eb ec ed
        set extent [list [expr {min($ea, $xa)}] [expr {min($eb, $ya)}] [expr {max($ec, $xb)}] [expr {max($ed, $yb)}]]
    }
    box [um $xa] [um $ya] [um $xb] [um $yb]
    paint $type
}

proc row::place {offset flip} {
    variable oy
    variable sy
    set oy $offset
    set sy [expr {$flip ? -1 : 1}]
}

# y of a distance d outward from the diffusion on one side
proc row::side_y {w side d} {
    return [expr {$side eq "drain" ? $w + $d : -$d}]
}

# x of every strip and gate; in a row that starts on a drain strip the
# interior drain strips serve two fingers and get a contact column for each,
# so that every finger of both sides has one column of its own
proc row::geometry {row} {
    variable strip
    variable column_pitch
    set l [dict get $row l]
    set gates [dict get $row gates]
    set nets [arrange::strips [dict get $row start] $gates]
    set count [expr {[llength $gates] + 2}]
    set x 0
    set strip_x {}
    set widths {}
    set gate_x {}
    for {set i 0} {$i <= $count} {incr i} {
        set double [expr {[dict get $row start] eq "D" && [string match D* [lindex $nets $i]] \
            && $i > 1 && $i < $count - 1}]
        set width [expr {$double ? $strip + $column_pitch : $strip}]
        lappend strip_x $x
        lappend widths $width
        incr x $width
        if {$i < $count} {
            lappend gate_x $x
            incr x $l
        }
    }
    return [dict create nets $nets strip_x $strip_x width $widths gate_x $gate_x length $x]
}

# distance of the k-th track from the diffusion edge
proc row::track_bottom {k} {
    variable track_at
    variable track_h
    variable track_gap
    return [expr {$track_at + $k * ($track_h + $track_gap)}]
}

# centre of a gate, on the 5 nm grid
proc row::middle {x l} {
    return [expr {$x + 5 * ($l / 10)}]
}

proc row::types {device} {
    if {$device eq "pfet"} {
        return {diff pdiff contact pdc gate pfetlvt}
    }
    return {diff ndiff contact ndc gate nfetlvt}
}

# which side each strip net leaves on
proc row::strip_side {net} {
    return [expr {$net eq "S" ? "source" : "drain"}]
}

# row: dict with w l device start gates bars
#   bars: list of {side letters}, letters that join one poly bar on that side
#   tracks: dict side -> ordered list of strip nets (S, DA, DB) on that side
proc row::draw {row} {
    variable strip
    variable cut
    variable cut_in
    variable column_pitch
    variable m1_in
    variable bar_at
    variable bar_h
    variable dummy_at
    variable track_h
    variable track_gap

    set w [dict get $row w]
    set l [dict get $row l]
    set gates [dict get $row gates]
    set geometry [geometry $row]
    set strips [dict get $geometry nets]
    set strip_x [dict get $geometry strip_x]
    set widths [dict get $geometry width]
    set gate_x [dict get $geometry gate_x]
    set types [row::types [dict get $row device]]
    set all [concat D $gates D]
    set count [llength $all]
    set length [dict get $geometry length]

    # diffusion and gates
    paint_box [dict get $types diff] 0 0 $length $w
    for {set j 0} {$j < $count} {incr j} {
        set x [lindex $gate_x $j]
        paint_box [dict get $types gate] $x 0 [expr {$x + $l}] $w
        paint_box poly $x $w [expr {$x + $l}] [expr {$w + 130}]
        paint_box poly $x -130 [expr {$x + $l}] 0
    }

    # contact strips, metal1 runs out to the strip's track
    set tracks [dict get $row tracks]
    for {set i 0} {$i < [llength $strips]} {incr i} {
        set net [lindex $strips $i]
        set left [lindex $strip_x $i]
        set right [expr {$left + [lindex $widths $i]}]
        for {set x [expr {$left + $cut_in}]} {$x + $cut + $cut_in <= $right} {incr x $column_pitch} {
            paint_box [dict get $types contact] $x $cut_in [expr {$x + $cut}] [expr {$w - $cut_in}]
            paint_box li $x -20 [expr {$x + $cut}] [expr {$w + 20}]
            paint_box mcon $x $cut_in [expr {$x + $cut}] [expr {$w - $cut_in}]
        }

        set side [strip_side $net]
        set bottom [track_bottom [lsearch -exact [dict get $tracks $side] $net]]
        set top [expr {$bottom + $track_h}]
        set x1 [expr {$left + $m1_in}]
        set x2 [expr {$right - $m1_in}]
        if {$side eq "drain"} {
            paint_box m1 $x1 0 $x2 [side_y $w drain $top]
        } else {
            paint_box m1 $x1 $w $x2 [side_y $w source $top]
        }
        paint_box via1 $x1 [side_y $w $side [expr {$bottom + 30}]] $x2 [side_y $w $side [expr {$top - 30}]]
    }

    # dummies: gate and outer strip tied to the end strip, pad beyond the bars;
    # the metal between the two strips is filled out to the track, because two
    # rows sharing a track would otherwise close a small hole in metal1 (m1.7)
    foreach {j inner outer} [list 0 1 0 [expr {$count - 1}] [expr {$count - 1}] $count] {
        set net [lindex $strips $inner]
        set side [strip_side $net]
        set x [lindex $gate_x $j]
        set centre [middle $x $l]
        set half [expr {max($l, 330) / 2}]
        paint_box poly $x [side_y $w $side 0] [expr {$x + $l}] [side_y $w $side [expr {$dummy_at - 50}]]
        paint_box poly [expr {$centre - $half}] [side_y $w $side [expr {$dummy_at - 50}]] \
            [expr {$centre + $half}] [side_y $w $side [expr {$dummy_at + $cut + 50}]]
        set pad_y1 [side_y $w $side $dummy_at]
        set pad_y2 [side_y $w $side [expr {$dummy_at + $cut}]]
        paint_box pc [expr {$centre - 85}] $pad_y1 [expr {$centre + 85}] $pad_y2
        paint_box li [expr {$centre - 170}] $pad_y1 [expr {$centre + 170}] $pad_y2
        paint_box mcon [expr {$centre - 85}] $pad_y1 [expr {$centre + 85}] $pad_y2
        set left [expr {min($inner, $outer)}]
        set right [expr {max($inner, $outer)}]
        set top [expr {[track_bottom [lsearch -exact [dict get $tracks $side] $net]] + $track_h}]
        paint_box m1 [expr {[lindex $strip_x $left] + $m1_in}] [side_y $w $side [expr {$dummy_at - 60}]] \
            [expr {[lindex $strip_x $right] + [lindex $widths $right] - $m1_in}] [side_y $w $side $top]
    }

    # poly bars with a contact over every gate, and a local-interconnect bus
    set buses {}
    foreach bar [dict get $row bars] {
        lassign $bar side letters
        set first {}
        set last {}
        for {set j 1} {$j < $count - 1} {incr j} {
            if {[lsearch -exact $letters [lindex $all $j]] < 0} {
                continue
            }
            set x [lindex $gate_x $j]
            if {$first eq ""} {
                set first $x
            }
            set last [expr {$x + $l}]
            paint_box poly $x [side_y $w $side 0] [expr {$x + $l}] [side_y $w $side $bar_at]
            set centre [middle $x $l]
            paint_box pc [expr {$centre - 85}] [side_y $w $side [expr {$bar_at + 80}]] \
                [expr {$centre + 85}] [side_y $w $side [expr {$bar_at + 80 + $cut}]]
        }

        # short gates: the bar and the bus reach past the end contacts
        set first_centre [middle $first $l]
        set last_centre [middle [expr {$last - $l}] $l]
        paint_box poly [expr {min($first, $first_centre - 135)}] [side_y $w $side $bar_at] \
            [expr {max($last, $last_centre + 135)}] [side_y $w $side [expr {$bar_at + $bar_h}]]
        set y1 [side_y $w $side [expr {$bar_at + 80}]]
        set y2 [side_y $w $side [expr {$bar_at + 80 + $cut}]]
        set first [expr {$first_centre - 165}]
        set last [expr {$last_centre + 165}]
        paint_box li $first $y1 $last $y2
        dict set buses $side [global_box $first $y1 $last $y2]
    }

    # tracks in metal2 along the row
    set rails {}
    foreach side {drain source} {
        set k 0
        foreach net [dict get $tracks $side] {
            set bottom [track_bottom $k]
            set y1 [side_y $w $side $bottom]
            set y2 [side_y $w $side [expr {$bottom + $track_h}]]
            paint_box m2 0 $y1 $length $y2
            dict set rails $net [global_box 0 $y1 $length $y2]
            incr k
        }
    }
    return [dict create buses $buses tracks $rails length $length \
        diffusion [global_box 0 0 $length $w]]
}

# gate bus of a bar out to a metal1 pad at x (pad centre), in the cell's frame
proc row::gate_pad {bus x} {
    place 0 0
    lassign $bus first y1 last y2
    set x1 [expr {min($first, $x - 85)}]
    set x2 [expr {max($last, $x + 85)}]
    paint_box li $x1 $y1 $x2 $y2
    paint_box mcon [expr {$x - 85}] $y1 [expr {$x + 85}] $y2
    set low [expr {min($y1, $y2) - 60}]
    set high [expr {max($y1, $y2) + 60}]
    paint_box m1 [expr {$x - 145}] $low [expr {$x + 145}] $high
    return [list [expr {$x - 145}] $low [expr {$x + 145}] $high]
}

# tap strip under the whole cell, metal1 bus on top
proc row::tap {device x1 x2 top} {
    place 0 0
    set diff [expr {$device eq "pfet" ? "nsd" : "psd"}]
    set contact [expr {$device eq "pfet" ? "nsc" : "psc"}]
    set bottom [expr {$top - 290}]
    paint_box $diff $x1 $bottom $x2 $top
    paint_box $contact [expr {$x1 + 120}] [expr {$bottom + 60}] [expr {$x2 - 120}] [expr {$top - 60}]
    paint_box li [expr {$x1 + 40}] [expr {$bottom + 60}] [expr {$x2 - 40}] [expr {$top - 60}]
    paint_box mcon [expr {$x1 + 120}] [expr {$bottom + 60}] [expr {$x2 - 120}] [expr {$top - 60}]
    paint_box m1 $x1 $bottom $x2 $top
    return [list $x1 $bottom $x2 $top]
}

proc row::pin {name layer rect index} {
    variable pins
    lappend pins [list $name $layer $rect $index]
    lassign $rect x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {[catch {uplevel #0 [list port make $index]} message]} {
        error "port $name: $message"
    }
}

# n-well over the p rows and their tap
proc row::well {device boxes} {
    if {$device ne "pfet"} {
        return
    }
    place 0 0
    set x1 {}
    foreach rect $boxes {
        lassign $rect a b c d
        if {$x1 eq ""} {
            lassign $rect x1 y1 x2 y2
        }
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    paint_box nwell [expr {$x1 - 180}] [expr {$y1 - 180}] [expr {$x2 + 180}] [expr {$y2 + 180}]
}

# devices of a planned cell, in the kit's terminal order d g s b
proc row::devices {plan} {
    set nets [dict get $plan nets]
    set gate_nets [dict get $plan gate_nets]
    set body [dict get $plan body]
    set lines {}
    set counts {A 0 B 0 D 0}
    foreach row [dict get $plan rows] {
        set gates [dict get $row gates]
        set strips [arrange::strips [dict get $row start] $gates]
        set ends [list [dict get $nets [lindex $strips 1]] [dict get $nets [lindex $strips end-1]]]
        set source [dict get $nets S]
        set dummy 0
        foreach letter [concat D $gates D] {
            dict incr counts $letter
            set index [dict get $counts $letter]
            if {$letter eq "D"} {
                set net [lindex $ends $dummy]
                incr dummy
                lappend lines [list XD$index $net $net $net $body]
            } else {
                lappend lines [list X$letter$index [dict get $nets D$letter] [dict get $gate_nets $letter] $source $body]
            }
        }
    }
    return $lines
}

# devices: the lines of a primitive whose terminals differ from row::devices
proc row::netlist {plan {devices {}}} {
    if {![llength $devices]} {
        set devices [devices $plan]
    }
    set model [cellname::model [dict get $plan device]]
    set w [format %g [expr {[dict get $plan w] / 1000.0}]]
    set l [format %g [expr {[dict get $plan l] / 1000.0}]]
    set text ".subckt [dict get $plan name] [dict get $plan ports]\n"
    foreach device $devices {
        append text "[join $device] $model w=$w l=$l\n"
    }
    append text ".ends\n"
    return $text
}
