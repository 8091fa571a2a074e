# finger order of two devices A and B that share one diffusion row
#
# the strips between gates alternate source and drain, and a drain strip
# may only join two gates of the same device, so the interior is made of
# gate pairs around a drain.  A row that starts with a drain strip has a
# single gate at each end.  Both sides are centred when the pair order
# reads the same from either end.

namespace eval arrange {}

proc arrange::spread {a b} {
    set order {}
    set total [expr {$a + $b}]
    for {set i 0} {$i < $total} {incr i} {
        if {(($i + 1) * $a) / $total > ($i * $a) / $total} {
            lappend order A
        } else {
            lappend order B
        }
    }
    return $order
}

proc arrange::palindrome {a b} {
    set middle {}
    if {$a % 2} {
        set middle A
    }
    if {$b % 2} {
        set middle B
    }
    set half [spread [expr {$a / 2}] [expr {$b / 2}]]
    if {$middle ne "" && [lindex $half end] eq $middle} {
        set half [lreverse $half]
    }
    return [concat $half $middle [lreverse $half]]
}

# a and b are gate counts; returns {start gates}
proc arrange::row {a b} {
    if {$a < 2 || $b < 2 || $a % 2 || $b % 2} {
        error "cannot centre $a and $b gates in one row (both even, at least 2)"
    }
    set pa [expr {$a / 2}]
    set pb [expr {$b / 2}]
    if {$pa % 2 && $pb % 2} {
        set start D
        set pairs [palindrome [expr {$pa - 1}] $pb]
        set gates A
        foreach letter $pairs {
            lappend gates $letter $letter
        }
        lappend gates A
    } else {
        set start S
        set gates {}
        foreach letter [palindrome $pa $pb] {
            lappend gates $letter $letter
        }
    }
    return [list $start $gates]
}

proc arrange::swapped {gates} {
    return [string map {A B B A} $gates]
}

# nets of the diffusion strips, outer strips included (one more than the
# gates and dummies)
proc arrange::strips {start gates} {
    set kind $start
    set nets [list]
    set n [llength $gates]
    for {set i 0} {$i <= $n} {incr i} {
        if {$kind eq "S"} {
            lappend nets S
            set kind D
        } else {
            set left [expr {$i > 0 ? [lindex $gates [expr {$i - 1}]] : ""}]
            set right [expr {$i < $n ? [lindex $gates $i] : ""}]
            if {$left ne "" && $right ne "" && $left ne $right} {
                error "drain strip $i joins gates of two devices"
            }
            lappend nets D[expr {$left ne "" ? $left : $right}]
            set kind S
        }
    }
    return [concat [list [lindex $nets 0]] $nets [list [lindex $nets end]]]
}

# centroid of each device's gates, in gate pitches from the row centre
proc arrange::centroid {gates letter} {
    set sum 0.0
    set count 0
    set n [llength $gates]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $gates $i] eq $letter} {
            set sum [expr {$sum + $i - ($n - 1) / 2.0}]
            incr count
        }
    }
    return [expr {$count ? $sum / $count : 0.0}]
}
