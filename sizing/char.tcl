# tclsh sizing/char.tcl OUT [DECK CELL.spice ...]
# runs a characterisation deck (bench/ota/char.sp on the netlisted transconductor
# unless named) at every corner of signoff/corners.toml and writes one table for
# the oscillator's sizing
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

source sizing/corners.tcl

if {[llength $argv] < 1 || [llength $argv] == 2} {
    stop "usage: tclsh sizing/char.tcl OUT \[DECK CELL.spice ...\]"
}
set out [lindex $argv 0]
set deck bench/ota/char.sp
set cells {build/netlist/ota.spice build/netlist/ota_bias.spice}
if {[llength $argv] > 2} {
    set deck [lindex $argv 1]
    set cells [lrange $argv 2 end]
}
foreach path $cells {
    if {![file isfile $path]} {
        stop "$path is missing (run make)"
    }
}

set rows {}
set columns ""
foreach corner [corner_names] {
    set output [run_at $deck $corner {*}$cells]
    set count 0
    foreach line [split $output \n] {
        if {[regexp {^columns: (.*)$} $line -> names]} {
            set columns $names
        } elseif {[regexp {^row (.*)$} $line -> values]} {
            if {[llength $values] != [llength $columns]} {
                stop "$deck at $corner: '$line' does not fit the columns '$columns'"
            }
            foreach value $values {
                if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                    stop "$deck at $corner: '$value' in '$line' is not a number"
                }
            }
            lappend rows [format "%-8s %s" $corner [join [lmap value $values {format %.5g $value}] " "]]
            incr count
        } elseif {[regexp -nocase {error|failed} $line]} {
            stop "$deck at $corner: $line"
        }
    }
    if {$count == 0} {
        stop "$deck at $corner printed no row"
    }
}

write_table $out $deck [linsert $rows 0 "corner $columns"]
