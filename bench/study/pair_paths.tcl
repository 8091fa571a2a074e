# tclsh bench/study/pair_paths.tcl CELL
# drain and source wiring drops of each side of an extracted pfet pair at the
# pair bench's operating point (25 uA tail, drains at 0.3 V, inputs at 0.425 V)
# needs build/extracted/CELL.spice from `signoff extract signoff/primitives.toml CELL`

set cell [lindex $argv 0]
set netlist [file normalize build/extracted/$cell.spice]
if {![file exists $netlist]} {
    puts stderr "$netlist is missing; run signoff extract signoff/primitives.toml $cell"
    exit 1
}
set handle [open $netlist]
set text [read $handle]
close $handle

set probes {}
foreach line [split $text \n] {
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__pfet} $line -> d g s]} {
        continue
    }
    # Magic names either diffusion terminal d, so sort them by net
    if {[regexp {^g([ab])__} $g -> side]} {
        if {[string match s__* $d]} {
            lassign [list $s $d] d s
        }
        lappend probes $side $d $s
    }
}
if {![llength $probes]} {
    puts stderr "no pair device found in $netlist"
    exit 1
}

set deck [file normalize build/study/$cell.paths.sp]
file mkdir [file dirname $deck]
set handle [open $deck w]
puts $handle "* wiring drops of $cell"
puts $handle ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
puts $handle ".include $netlist"
puts $handle "Vdd vdd 0 1.2\nItail vdd s 25u\nVcm cm 0 0.425\nVga ga cm 0\nVgb gb cm 0\nVda da 0 0.3\nVdb db 0 0.3"
puts $handle "Xdut ga gb da db s s $cell"
puts $handle ".control\nset num_threads=1\nop"
foreach side {a b} {
    set drains {}
    set sources {}
    foreach {which d s} $probes {
        if {$which eq $side} {
            lappend drains "(v(xdut.$d) - v(d$side))"
            lappend sources "(v(s) - v(xdut.$s))"
        }
    }
    set n [expr {[llength $drains]}]
    puts $handle "let drain_${side}_uv = ([join $drains +]) / $n * 1e6"
    puts $handle "let source_${side}_uv = ([join $sources +]) / $n * 1e6"
    puts $handle "print drain_${side}_uv source_${side}_uv"
}
puts $handle ".endc\n.end"
close $handle
puts [exec ngspice -b $deck | grep -E {_(a|b)_uv} 2>@1]
