# tclsh sizing/devices.tcl OUT
# runs bench/devices.sp at every corner of signoff/corners.toml and writes the
# figures as one table for sizing/size.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

source sizing/corners.tcl

if {[llength $argv] != 1} {
    stop "usage: tclsh sizing/devices.tcl OUT"
}
set out [lindex $argv 0]

set rows {}
foreach corner [corner_names] {
    set output [run_at bench/devices.sp $corner]
    set count 0
    foreach line [split $output \n] {
        if {[regexp {^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            lappend rows [format "%-8s %-36s %.5g" $corner $name $value]
            incr count
        } elseif {[regexp -nocase {error|failed} $line]} {
            stop "bench/devices.sp at $corner: $line"
        }
    }
    if {$count == 0} {
        stop "bench/devices.sp at $corner printed no figure"
    }
}

write_table $out bench/devices.sp $rows
