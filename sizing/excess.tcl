# sourced by sizing/size.tcl after blocks.tcl: gm3 and gm4 from the loop's net
# excess (eq. (8) of the reference paper), checked over the corners and the sweep

# the net excess at the tt 20 MHz point (epsilon_target, from size.tcl) is 0.11
# rather than the architecture's 0.08: its terms spread by about 0.08 over the corners and
# the sweep, and the least entry must still reach the floor
set epsilon_floor 0.065
set ratio_least 0.1
set sweep_low_mhz 10.0
set sweep_mid_mhz 20.0
set sweep_high_mhz 40.0
set sweep_low_margin 0.8
set sweep_high_margin 1.1

# corners
source [file join $root sizing corners.tcl]
set corner_file [file join $root signoff corners.toml]
set corners [corner_names $corner_file]
if {"tt" ni $corners} {
    stop "$corner_file has no tt corner"
}

# rows of every corner in ibias order, each a dict of its columns
proc read_table {path what positive nonnegative} {
    if {![file isfile $path]} {
        stop "$path: no $what table"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set header {}
    set found {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {[catch {llength $line} count]} {
            stop "$path: cannot read '$line'"
        }
        if {$header eq ""} {
            set header $line
            if {[llength [lsort -unique $header]] != [llength $header]} {
                stop "$path: the header '$header' names a column twice"
            }
            foreach column [concat corner ibias_ua $positive $nonnegative] {
                if {$column ni $header} {
                    stop "$path: no column $column in the header '$header'"
                }
            }
            continue
        }
        if {$count != [llength $header]} {
            stop "$path: '$line' does not fit the columns '$header'"
        }
        set row {}
        foreach name $header value $line {
            if {$name ne "corner" && ![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                stop "$path: $name '$value' in '$line' is not a number"
            }
            dict set row $name $value
        }
        foreach name $positive {
            if {[dict get $row $name] <= 0} {
                stop "$path: $name in '$line' is not positive"
            }
        }
        foreach name $nonnegative {
            if {[dict get $row $name] < 0} {
                stop "$path: $name in '$line' is negative"
            }
        }
        set corner [dict get $row corner]
        set ibias [expr {double([dict get $row ibias_ua])}]
        if {[dict exists $found $corner $ibias]} {
            stop "$path: two rows of $corner at $ibias uA"
        }
        dict set found $corner $ibias $row
    }
    if {$header eq ""} {
        stop "$path: no header line"
    }
    set rows {}
    foreach corner $::corners {
        if {![dict exists $found $corner]} {
            stop "$path: no rows of corner $corner"
        }
        set grid [lsort -real [dict keys [dict get $found $corner]]]
        if {[llength $grid] < 2} {
            stop "$path: corner $corner has fewer than two rows"
        }
        dict set rows $corner [lmap ibias $grid {dict get $found $corner $ibias}]
    }
    return $rows
}

proc grid {rows} {
    return [lmap row $rows {expr {double([dict get $row ibias_ua])}}]
}

# a column at ibias, linear in log(ibias) between the rows either side
proc at_ibias {rows column ibias where} {
    set first [dict get [lindex $rows 0] ibias_ua]
    set last [dict get [lindex $rows end] ibias_ua]
    if {$ibias < $first || $ibias > $last} {
        stop [format "%s: ibias %.3f uA is outside the grid, %g to %g uA" $where $ibias $first $last]
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        set i0 [expr {double([dict get $low ibias_ua])}]
        set i1 [expr {double([dict get $high ibias_ua])}]
        if {$ibias <= $i1} {
            set fraction [expr {log($ibias / $i0) / log($i1 / $i0)}]
            return [expr {[dict get $low $column] + $fraction * ([dict get $high $column] - [dict get $low $column])}]
        }
    }
}

# the ibias at which a column that rises with ibias reaches value
proc ibias_at {rows column value where} {
    set first [dict get [lindex $rows 0] $column]
    set last [dict get [lindex $rows end] $column]
    if {$value < $first || $value > $last} {
        stop [format "%s: no ibias on the grid gives %s = %g, the grid spans %g to %g" \
            $where $column $value $first $last]
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        set v0 [expr {double([dict get $low $column])}]
        set v1 [expr {double([dict get $high $column])}]
        if {$value <= $v1} {
            set fraction [expr {($value - $v0) / ($v1 - $v0)}]
            set i0 [expr {double([dict get $low ibias_ua])}]
            return [expr {$i0 * pow([dict get $high ibias_ua] / $i0, $fraction)}]
        }
    }
}

# tables
set char_rows [read_table $char_table "transconductor characterisation" \
    {ibias_ua gm_us fosc_mhz fz_mhz} {g0_us}]
set limiter_rows [read_table $limiter_table "limiter rest-conductance" {ibias_ua} {gl0_us}]
foreach corner $corners {
    set rows [dict get $char_rows $corner]
    if {[grid $rows] ne [grid [dict get $char_rows tt]]} {
        stop "$char_table: the ibias grid of $corner differs from that of tt"
    }
    if {[grid [dict get $limiter_rows $corner]] ne [grid $rows]} {
        stop "$limiter_table: the ibias grid of $corner differs from that of $char_table"
    }
    foreach row $rows {
        set fosc [expr {[dict get $row gm_us] * 1e-6 / (2 * $pi * $cint) / 1e6}]
        if {abs([dict get $row fosc_mhz] / $fosc - 1) > 0.005} {
            stop [format "%s: fosc_mhz %s of %s at %s uA is not gm/(2 pi C) = %.4g MHz with C = %g pF" \
                $char_table [dict get $row fosc_mhz] $corner [dict get $row ibias_ua] $fosc [expr {$cint * 1e12}]]
        }
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        foreach column {gm_us fosc_mhz} {
            if {[dict get $high $column] <= [dict get $low $column]} {
                stop "$char_table: $column of $corner does not rise from [dict get $low ibias_ua] to [dict get $high ibias_ua] uA"
            }
        }
    }
}

# 2 Omega/omega_z, G0/gm of one transconductor and G_L0/gm at one corner and ibias
proc excess_terms {corner ibias} {
    set rows [dict get $::char_rows $corner]
    set where "$corner in $::char_table"
    set gm [at_ibias $rows gm_us $ibias $where]
    set g0 [at_ibias $rows g0_us $ibias $where]
    set fz [at_ibias $rows fz_mhz $ibias $where]
    set gl0 [at_ibias [dict get $::limiter_rows $corner] gl0_us $ibias "$corner in $::limiter_table"]
    set omega [expr {$gm * 1e-6 / $::cint}]
    set phase [expr {2 * $omega / (2 * $::pi * $fz * 1e6)}]
    return [list $phase [expr {$g0 / $gm}] [expr {$gl0 / $gm}]]
}

# sweep: the least 10 MHz and the greatest 40 MHz current over the corners
set gm_mid_us [expr {2 * $pi * $sweep_mid_mhz * 1e6 * $cint * 1e6}]
set lows {}
set highs {}
foreach corner $corners {
    set rows [dict get $char_rows $corner]
    lappend lows [ibias_at $rows fosc_mhz $sweep_low_mhz "$corner in $char_table"]
    lappend highs [ibias_at $rows fosc_mhz $sweep_high_mhz "$corner in $char_table"]
}
set least_low [tcl::mathfunc::min {*}$lows]
set greatest_high [tcl::mathfunc::max {*}$highs]
set ibias_low [format %.1f [expr {floor($sweep_low_margin * $least_low * 10 + 1e-9) / 10}]]
set ibias_high [format %.1f [expr {ceil($sweep_high_margin * $greatest_high * 2 - 1e-9) / 2}]]

# r3 - r4 from the tt 20 MHz point; gm3 and gm4 are made of one unit, the
# transconductor scaled by abs(r3 - r4), so that their difference is exactly one
# unit; the smaller of the two has the fewest units that reach ratio_least.
# The output conductance loads the nodes once for gm1 and gm2 and once per unit
# for gm3 and gm4, not four times G0 as eq. (8) has it for four equal
# transconductors; the unit count follows the unit, so a few passes settle it
set ibias_mid [ibias_at [dict get $char_rows tt] gm_us $gm_mid_us "tt in $char_table"]
lassign [excess_terms tt $ibias_mid] phase output_load limiter
set loads 4.0
for {set pass 0} {$pass < 8} {incr pass} {
    set difference [expr {$epsilon_target - $phase + $loads * $output_load + $limiter}]
    set unit [format %.4f [expr {abs($difference)}]]
    if {$unit < 0.02} {
        stop [format "r3 - r4 = %.4f at tt 20 MHz: a unit under 0.02 of the transconductor is too small to draw" $difference]
    }
    set fewer [expr {int(ceil($ratio_least / $unit - 1e-9))}]
    if {$difference > 0} {
        set units3 [expr {$fewer + 1}]
        set units4 $fewer
    } else {
        set units3 $fewer
        set units4 [expr {$fewer + 1}]
    }
    set loads [expr {2 + ($units3 + $units4) * $unit}]
}
set r3 [format %.4f [expr {$units3 * $unit}]]
set r4 [format %.4f [expr {$units4 * $unit}]]

# epsilon at every corner and point with these r3 and r4
puts [format "r3 = %s" $r3]
puts [format "r4 = %s" $r4]
puts [format "%-8s %-6s %8s %11s %7s %7s %8s" corner point ibias_ua 2Omega/wz G0s/gm GL0/gm epsilon]
set least {}
foreach corner $corners {
    set mid [ibias_at [dict get $char_rows $corner] gm_us $gm_mid_us "$corner in $char_table"]
    foreach point {bottom 20mhz top} ibias [list $ibias_low $mid $ibias_high] {
        lassign [excess_terms $corner $ibias] phase output_load limiter
        set loss [expr {$loads * $output_load}]
        set epsilon [expr {$r3 - $r4 + $phase - $loss - $limiter}]
        puts [format "%-8s %-6s %8.3f %11.4f %7.4f %7.4f %8.4f" $corner $point $ibias $phase $loss $limiter $epsilon]
        if {$least eq "" || $epsilon < [lindex $least 0]} {
            set least [list $epsilon $corner $point $ibias]
        }
    }
}
lassign $least least_epsilon least_corner least_point least_ibias
puts [format "least epsilon %.4f at %s %s (%.3f uA)" $least_epsilon $least_corner $least_point $least_ibias]
if {$least_epsilon < $epsilon_floor} {
    stop [format "net excess %.4f at %s %s (ibias %.3f uA) is under the least allowed, %g" \
        $least_epsilon $least_corner $least_point $least_ibias $epsilon_floor]
}

# local slope of ibias against frequency at tt, for the first step of the 20 MHz trim
set tt_rows [dict get $char_rows tt]
set tune_exponent [expr {log([ibias_at $tt_rows fosc_mhz 22.0 "tt in $char_table"] / [ibias_at $tt_rows fosc_mhz 18.0 "tt in $char_table"]) / log(22.0 / 18.0)}]

lappend ::qosc_out tune_exponent [format %.4f $tune_exponent]
lappend ::qosc_out epsilon_target $epsilon_target
lappend ::qosc_out unit $unit
lappend ::qosc_out units3 $units3
lappend ::qosc_out units4 $units4
lappend ::qosc_out r3 $r3
lappend ::qosc_out r4 $r4
lappend ::qosc_out gm3_us [format %.2f [expr {$r3 * $gm_mid_us}]]
lappend ::qosc_out gm4_us [format %.2f [expr {$r4 * $gm_mid_us}]]
lappend ::qosc_out ibias20_ua [format %.3f $ibias_mid]
lappend ::qosc_out ibias_low_ua $ibias_low
lappend ::qosc_out ibias_high_ua $ibias_high
lappend ::qosc_out knee_ua [format %.4f [expr {$knee_fraction * $ibias_mid}]]
lappend ::qosc_out epsilon_least [format %.4f $least_epsilon]
lappend ::qosc_out epsilon_least_corner $least_corner
lappend ::qosc_out epsilon_least_point $least_point
