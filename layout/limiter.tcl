# knee diodes of the limiter, D1 (A) and D2 (B) interdigitated in one row
#
# the strips shared by both devices carry out, which is the drain of D1 and
# the source of D2, and stand in for the row's source strips, so the row
# starts and ends on out and both dummies are tied to out.

namespace eval limiter {
    variable ports {out lo hi b}
    variable pad_gap 150
    variable strap_w 290
}

proc limiter::plan {params} {
    variable ports
    set w [cellname::nm [dict get $params w] W]
    set l [cellname::nm [dict get $params l] L]
    set fingers [dict get $params fingers]
    lassign [arrange::row $fingers $fingers] start gates
    set row [dict create start $start gates $gates offset 0 flip 0 \
        bars {{source {A}} {drain {B}}} w $w l $l device nfet \
        tracks {drain {DA DB} source S}]
    return [dict create name [dict get $params name] device nfet \
        w $w l $l rows [list $row] ports $ports body b \
        nets {DA lo DB hi S out} gate_nets {A out B hi}]
}

# kit order d g s b, with the drain of D1 on out and that of D2 on hi
proc limiter::devices {plan} {
    set row [lindex [dict get $plan rows] 0]
    set body [dict get $plan body]
    set lines {}
    set counts {A 0 B 0 D 0}
    foreach letter [concat D [dict get $row gates] D] {
        dict incr counts $letter
        set index [dict get $counts $letter]
        switch $letter {
            A {lappend lines [list XA$index out out lo $body]}
            B {lappend lines [list XB$index hi hi out $body]}
            D {lappend lines [list XD$index out out out $body]}
        }
    }
    return $lines
}

proc limiter::netlist {params} {
    set plan [plan $params]
    return [row::netlist $plan [devices $plan]]
}

proc limiter::draw {params} {
    variable pad_gap
    variable strap_w
    set plan [plan $params]
    set row [lindex [dict get $plan rows] 0]
    row::place 0 0
    set result [row::draw $row]
    set length [dict get $result length]
    set tracks [dict get $result tracks]
    set buses [dict get $result buses]

    # gate pad of D1 onto the first out strip
    set a [row::gate_pad [dict get $buses source] [expr {15 - $pad_gap - 145}]]
    lassign $a x1 y1 x2 y2
    row::paint_box m1 $x1 $y1 [expr {$row::m1_in + 10}] $y2

    # gate pad of D2 strapped to the hi track
    set b [row::gate_pad [dict get $buses drain] [expr {$length - 15 + $pad_gap + 145}]]
    lassign $b x1 y1 x2 y2
    lassign [dict get $tracks DB] tx1 ty1 tx2 ty2
    row::paint_box m1 $x1 $y1 [expr {$x1 + $strap_w}] $ty2
    row::paint_box m2 $tx1 $ty1 [expr {$x1 + $strap_w}] $ty2
    row::paint_box via1 $x1 [expr {$ty1 + 30}] [expr {$x1 + $strap_w}] [expr {$ty2 - 30}]

    set tap [row::tap nfet [lindex $a 0] [expr {$x1 + $strap_w}] \
        [expr {[lindex [dict get $tracks S] 1] - 220}]]

    row::pin out m2 [dict get $tracks S] 1
    row::pin lo m2 [dict get $tracks DA] 2
    row::pin hi m2 [dict get $tracks DB] 3
    row::pin b m1 $tap 4
}
