# stand-in for bench/run.tcl in a staged tree: prints bench_output.txt beside it,
# and fails as ngspice would when there is none
set path [file join [file dirname [info script]] bench_output.txt]
if {![file isfile $path]} {
    puts "char.sp at [lindex $argv 1]: ngspice exited with status 1"
    exit 1
}
set handle [open $path]
puts -nonewline [read $handle]
close $handle
