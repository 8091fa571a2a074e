# tclsh bench/study/run.tcl DECK [KEY=VALUE ...]
# fills @PDK_ROOT@ and each @KEY@ of a study deck, runs ngspice on it in
# build/study and prints what it printed
set deck [lindex $argv 0]
set handle [open $deck]
set text [read $handle]
close $handle
set map [list @PDK_ROOT@ $::env(PDK_ROOT)]
foreach pair [lrange $argv 1 end] {
    lassign [split $pair =] key value
    lappend map @$key@ $value
}
set text [string map $map $text]
if {[regexp {@[A-Z_]+@} $text missing]} {
    puts stderr "$deck: $missing is not given"
    exit 1
}
file mkdir build/study
set out [file join build study [file rootname [file tail $deck]].sp]
set handle [open $out w]
puts -nonewline $handle $text
close $handle
puts [exec ngspice -b $out 2>@1]
