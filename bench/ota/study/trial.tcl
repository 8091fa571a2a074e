# tclsh bench/ota/study/trial.tcl NETLIST.spice NAME=W[/L] ... OUT.spice
# writes a copy of a study netlist with the named input-stage devices resized,
# for example X1=96 X2=96 X3=160/0.35 X4=160/0.35, fingers of 4 um at most
proc stop {message} {
    puts stderr "trial.tcl: $message"
    exit 1
}

set source [lindex $argv 0]
if {![file isfile $source]} {
    stop "usage: tclsh bench/ota/study/trial.tcl NETLIST.spice NAME=W\[/L\] ... OUT.spice"
}
set handle [open $source]
set text [read $handle]
close $handle

set out ""
set sizes {}
foreach arg [lrange $argv 1 end] {
    if {[regexp {^(X[A-Z0-9]+)=([0-9.]+)(?:/([0-9.]+))?$} $arg -> name width length]} {
        dict set sizes $name [list $width $length]
    } elseif {[string match *.spice $arg]} {
        set out $arg
    } else {
        stop "cannot read '$arg'"
    }
}
if {$out eq ""} {
    stop "no output netlist given"
}

set lines {}
foreach line [split $text \n] {
    set name [lindex [split $line] 0]
    if {[dict exists $sizes $name]} {
        lassign [dict get $sizes $name] width length
        set fingers [expr {max(1, int(ceil($width / 4.0 - 1e-9)))}]
        regsub {W=[0-9.]+ nf=[0-9]+} $line [format "W=%.3f nf=%d" $width $fingers] line
        if {$length ne ""} {
            regsub {L=[0-9.]+} $line [format "L=%.3f" $length] line
        }
        dict unset sizes $name
    }
    lappend lines $line
}
if {[dict size $sizes] > 0} {
    stop "no device [join [dict keys $sizes] {, }] in $source"
}
file mkdir [file dirname $out]
set handle [open $out w]
puts -nonewline $handle [join $lines \n]
close $handle
