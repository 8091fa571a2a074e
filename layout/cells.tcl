# prints the cells listed in signoff/primitives.toml, the one list of the grids
set handle [open [lindex $argv 0]]
set text [read $handle]
close $handle
regsub -all -line {#.*$} $text "" text
if {![regexp {\ncells\s*=\s*\[([^\]]*)\]} $text -> body]} {
    puts stderr "[lindex $argv 0]: no cells = \[...\] list"
    exit 1
}
set names [regexp -all -inline {"[^"]*"} $body]
if {[llength $names] == 0} {
    puts stderr "[lindex $argv 0]: the cells list is empty"
    exit 1
}
foreach name $names {
    puts [string trim $name \"]
}
