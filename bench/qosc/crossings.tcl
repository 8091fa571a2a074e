# tclsh bench/qosc/crossings.tcl OUT.rst [JOBS] [--corners FILE] [--from DIR]
# runs run20 and tune at each corner of bench/qosc/crossings.toml, or of FILE, on the
# schematic netlists of build/netlist, JOBS runs at a time (2 unless given), keeps
# each run's output as build/bench/crossings/CORNER.BENCH.log and writes the figures
# with the binding limits of signoff/qosc.limits.toml to OUT.rst; with --from it runs
# nothing and reads DIR/CORNER.BENCH.log instead; run once outside CI, after make

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing corners.tcl]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set corners_path [file join $root bench qosc crossings.toml]
set from ""
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument in {--corners --from}} {
        incr index
        if {$index >= [llength $argv]} {
            stop "$argument needs a path"
        }
        set value [file normalize [lindex $argv $index]]
        if {$argument eq "--corners"} {
            set corners_path $value
        } else {
            set from $value
        }
        continue
    }
    lappend positional $argument
}
if {[llength $positional] < 1 || [llength $positional] > 2} {
    stop "usage: tclsh bench/qosc/crossings.tcl OUT.rst \[JOBS\] \[--corners FILE\] \[--from DIR\]"
}
set out [file normalize [lindex $positional 0]]
set jobs [expr {[llength $positional] == 2 ? [lindex $positional 1] : 2}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    stop "JOBS '$jobs' is not a whole number of 1 or more"
}
cd $root
if {![file isfile $corners_path]} {
    stop "$corners_path: no such corners file"
}
set benches {run20 tune}
set cells {}
if {$from eq ""} {
    foreach cell {qosc ota ota_unit bias vcm limiter} {
        set path build/netlist/$cell.spice
        if {![file isfile $path]} {
            stop "$path: no such netlist; run make first"
        }
        lappend cells $path
    }
}

set corners [corner_names $corners_path]

# the binding corner rows of the two benches: name, figure, min, max
set rows {}
set row {}
foreach line [concat [split [slurp signoff/qosc.limits.toml] \n] {[[end]]}] {
    set line [string trim $line]
    if {[string match {\[\[*\]\]} $line]} {
        if {[dict exists $row figure] && ![dict exists $row samples] && ![dict exists $row stretch]} {
            lassign [split [dict get $row figure] .] bench figure
            if {$bench in $benches} {
                lappend rows [list [dict get $row name] $bench $figure \
                    [expr {[dict exists $row min] ? [dict get $row min] : ""}] \
                    [expr {[dict exists $row max] ? [dict get $row max] : ""}]]
            }
        }
        set row {}
        continue
    }
    if {[regexp {^([a-z_]+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
        dict set row $key $value
    }
}
if {[llength $rows] < 2} {
    stop "signoff/qosc.limits.toml: no binding rows of run20 or tune"
}

# runs, JOBS at a time; each corner and deck has its own folder
set results {}
if {$from eq ""} {
    set queue {}
    foreach corner $corners {
        foreach bench $benches {
            lappend queue [list $corner $bench]
        }
    }
    set running 0
    proc finished {key channel} {
        append ::output($key) [read $channel]
        if {[eof $channel]} {
            fconfigure $channel -blocking 1
            if {[catch {close $channel} message]} {
                append ::output($key) "\n$message"
            }
            dict set ::results $key $::output($key)
            incr ::running -1
        }
    }
    proc start {} {
        while {$::running < $::jobs && [llength $::queue]} {
            set ::queue [lassign $::queue item]
            lassign $item corner bench
            set key $corner.$bench
            set ::output($key) ""
            set channel [open "|tclsh bench/run.tcl --corners $::corners_path bench/qosc/$bench.sp $corner cload=50f $::cells 2>@1"]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list finished $key $channel]
            incr ::running
            puts "started $bench at $corner"
        }
    }
    start
    while {$running > 0 || [llength $queue]} {
        vwait running
        start
    }
    file mkdir build/bench/crossings
    foreach key [dict keys $results] {
        set handle [open [file join build bench crossings $key.log] w]
        puts -nonewline $handle [dict get $results $key]
        close $handle
    }
} else {
    foreach corner $corners {
        foreach bench $benches {
            set path [file join $from $corner.$bench.log]
            if {![file isfile $path]} {
                stop "$path: no such run output"
            }
            dict set results $corner.$bench [slurp $path]
        }
    }
}

# figures and the table
proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

set lines [list \
    ".. generated by bench/qosc/crossings.tcl from run20 and tune at the corners of" \
    "   bench/qosc/crossings.toml; do not edit" \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "" \
    "   * - Row" \
    "     - Limit"]
foreach corner $corners {
    lappend lines "     - $corner"
}
set misses {}
foreach row $rows {
    lassign $row name bench figure min max
    set limit [join [concat [expr {$min ne "" ? [list ">= $min"] : {}}] [expr {$max ne "" ? [list "<= $max"] : {}}]] ", "]
    lappend lines "   * - $name" "     - $limit"
    foreach corner $corners {
        set found [figures [dict get $results $corner.$bench]]
        if {![dict exists $found $figure]} {
            lappend lines "     - no figure (missed)"
            lappend misses "$name at $corner: no figure"
            continue
        }
        set value [dict get $found $figure]
        set missed [expr {($min ne "" && $value < $min) || ($max ne "" && $value > $max)}]
        lappend lines "     - [format %.4g $value][expr {$missed ? " (missed)" : ""}]"
        if {$missed} {
            lappend misses "$name at $corner: [format %.4g $value]"
        }
    }
}
lappend lines "   * - trim_ibias_ua" "     - "
foreach corner $corners {
    set found [figures [dict get $results $corner.run20]]
    lappend lines "     - [expr {[dict exists $found trim_ibias_ua] ? [format %.4g [dict get $found trim_ibias_ua]] : "none"}]"
}
set handle [open $out w]
puts $handle [join $lines \n]
close $handle
puts "wrote $out"
foreach miss $misses {
    puts "missed: $miss"
}
