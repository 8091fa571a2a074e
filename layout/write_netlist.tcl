# tclsh layout/write_netlist.tcl CELL OUT.spice
source [file join [file dirname [info script]] primitive.tcl]

lassign $argv cell out
if {[catch {primitive::dispatch $cell netlist} text]} {
    puts stderr "$cell: $text"
    exit 1
}
set temp $out.part
set handle [open $temp w]
puts -nonewline $handle "* $cell, written by layout/write_netlist.tcl\n$text"
close $handle
file rename -force $temp $out
