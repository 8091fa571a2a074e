# guard ring around a transistor primitive
#
# the cell inside is drawn as a subcell under its own name, so that the ring
# check finds it in the GDS.  A ring of the inner devices' own tap kind (p
# around nfet, n around pfet) is their body and adds no port; a ring of the
# other kind is a net of its own, port ring.

namespace eval guardring {
    # inner cell's extent to the ring's inner edge, beyond the clearances of
    # tap to tap (difftap.3 0.27), n diffusion and p tap to the n-well of an n
    # ring (difftap.9 0.34, difftap.10 0.13 after the well's overhang) and
    # metal1 (m1.2 0.14)
    variable gap 600

    # contact cuts in the ring: 0.06 across (licon.5c), and kept 0.2 from
    # the corner to stay 0.17 from the crossing side's cuts (licon.2)
    variable cut_across 60
    variable cut_end 200

    # n-well around the n+ ring: enclosure 0.18 (difftap.8), at least 0.84
    # wide (nwell.1)
    variable well_over 180
    variable well_w 840
}

proc guardring::plan {params} {
    set inside [dict get $params inner]
    set kind [dict get $inside kind]
    set ports [set ${kind}::ports]
    if {![dict get $params own]} {
        lappend ports ring
    }
    return [dict create name [dict get $params name] ring [dict get $params ring] \
        width [cellname::nm [dict get $params width] "ring width"] \
        inner $inside ports $ports own [dict get $params own]]
}

proc guardring::netlist {params} {
    set plan [plan $params]
    set inside [dict get $plan inner]
    set text [[dict get $inside kind]::netlist $inside]
    set lines [split [string trim $text] \n]
    if {![string match ".subckt *" [lindex $lines 0]] || [lindex $lines end] ne ".ends"} {
        error "the netlist of [dict get $inside name] is not one .subckt"
    }
    set body [lrange $lines 1 end-1]
    return ".subckt [dict get $plan name] [dict get $plan ports]\n[join $body \n]\n.ends\n"
}

# the four sides of a ring around the box x1 y1 x2 y2 at distance d, w wide:
# bottom and top over the full width, left and right between them
proc guardring::sides {x1 y1 x2 y2 d w} {
    set ox1 [expr {$x1 - $d - $w}]
    set oy1 [expr {$y1 - $d - $w}]
    set ox2 [expr {$x2 + $d + $w}]
    set oy2 [expr {$y2 + $d + $w}]
    set ix1 [expr {$x1 - $d}]
    set iy1 [expr {$y1 - $d}]
    set ix2 [expr {$x2 + $d}]
    set iy2 [expr {$y2 + $d}]
    return [dict create \
        bottom [list $ox1 $oy1 $ox2 $iy1 x] \
        top [list $ox1 $iy2 $ox2 $oy2 x] \
        left [list $ox1 $iy1 $ix1 $iy2 y] \
        right [list $ix2 $iy1 $ox2 $iy2 y]]
}

proc guardring::draw_side {device rect} {
    variable cut_across
    variable cut_end
    lassign $rect x1 y1 x2 y2 along
    set diff [expr {$device eq "n" ? "nsd" : "psd"}]
    set contact [expr {$device eq "n" ? "nsc" : "psc"}]
    row::paint_box $diff $x1 $y1 $x2 $y2
    row::paint_box m1 $x1 $y1 $x2 $y2
    if {$along eq "x"} {
        set cx1 [expr {$x1 + 120}]
        set cx2 [expr {$x2 - 120}]
        set cy1 [expr {$y1 + $cut_across}]
        set cy2 [expr {$y2 - $cut_across}]
        row::paint_box li $x1 $cy1 $x2 $cy2
    } else {
        set cx1 [expr {$x1 + $cut_across}]
        set cx2 [expr {$x2 - $cut_across}]
        set cy1 [expr {$y1 + $cut_end}]
        set cy2 [expr {$y2 - $cut_end}]
        row::paint_box li $cx1 [expr {$y1 - $cut_across}] $cx2 [expr {$y2 + $cut_across}]
    }
    row::paint_box $contact $cx1 $cy1 $cx2 $cy2
    row::paint_box mcon $cx1 $cy1 $cx2 $cy2
}

proc guardring::draw {params} {
    variable gap
    variable well_over
    variable well_w
    set plan [plan $params]
    set inside [dict get $plan inner]
    set inner [dict get $inside name]
    set ring [dict get $plan ring]
    set w [dict get $plan width]
    set top [dict get $plan name]

    # the inner cell, drawn first in its own cell
    set row::pins {}
    set row::extent {}
    load $inner -silent
    [dict get $inside kind]::draw $inside
    set pins $row::pins
    lassign $row::extent x1 y1 x2 y2

    load $top -silent
    box 0 0 0 0
    getcell $inner child 0 0
    row::place 0 0

    # ring sides
    set sides [sides $x1 $y1 $x2 $y2 $gap $w]
    foreach side {bottom top left right} {
        draw_side $ring [dict get $sides $side]
    }

    # n-well: over everything when the ring is the body of pfets inside,
    # else a ring of well under the tap
    if {$ring eq "n"} {
        if {[dict get $plan own]} {
            set d [expr {$gap + $w + $well_over}]
            row::paint_box nwell [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
        } else {
            set over [expr {max($well_over, ($well_w - $w + 1) / 2)}]
            set over [expr {5 * (($over + 4) / 5)}]
            set d [expr {$gap - $over}]
            set wide [expr {$w + 2 * $over}]
            dict for {side rect} [sides $x1 $y1 $x2 $y2 $d $wide] {
                row::paint_box nwell {*}[lrange $rect 0 3]
            }
        }
    }

    # ports: the inner cell's pins again in this cell, then the ring's own
    foreach pin $pins {
        lassign $pin name layer rect index
        row::paint_box $layer {*}$rect
        row::pin $name $layer $rect $index
    }
    if {![dict get $plan own]} {
        lassign [dict get $sides bottom] bx1 by1 bx2 by2
        row::pin ring m1 [list $bx1 $by1 [expr {$bx1 + 2000}] $by2] [llength [dict get $plan ports]]
    }
}
