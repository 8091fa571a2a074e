# tclsh bench/ota/study/compare.tcl [corners=C,C...] [fosc=F,F...] [jobs=N] [NAME.spice ...]
# runs the linearity, gm and input capacitance benches on each candidate netlist
# and prints one table row per candidate, corner and fosc
set root [file normalize [file join [file dirname [info script]] .. .. ..]]

proc stop {message} {
    puts stderr "compare.tcl: $message"
    exit 1
}

# arguments
set corners {tt ss_cold ff_hot}
set frequencies {10 20 40}
set jobs 6
set candidates {}
foreach arg $argv {
    if {[string match *.spice $arg]} {
        if {![file isfile $arg]} {
            stop "$arg: no such netlist"
        }
        lappend candidates [file rootname [file tail $arg]] [file normalize $arg]
    } elseif {[regexp {^corners=([a-z_,]+)$} $arg -> list]} {
        set corners [split $list ,]
    } elseif {[regexp {^fosc=([0-9.,]+)$} $arg -> list]} {
        set frequencies [split $list ,]
    } elseif {[regexp {^jobs=([1-6])$} $arg -> value]} {
        set jobs $value
    } else {
        stop "cannot read '$arg' (at most 6 jobs)"
    }
}

# candidates
if {$candidates eq ""} {
    set candidates [list \
        doublet [file join $root build netlist ota.spice] \
        degenerated [file join $root bench ota study degenerated.spice] \
        fixed_degeneration [file join $root bench ota study fixed_degeneration.spice]]
}
set bias [file join $root build netlist ota_bias.spice]
foreach {name path} $candidates {
    if {![file isfile $path]} {
        stop "$path: no such netlist"
    }
}

# one copy of each bench per candidate, so that every run has a folder of its own
set benches [list \
    linearity [file join $root bench ota linearity.sp] \
    gm [file join $root bench ota gm.sp] \
    input_cap [file join $root bench ota study input_cap.sp]]
set deck_folder [file join $root build bench ota_study]
file mkdir $deck_folder
set queue {}
foreach {name path} $candidates {
    foreach {bench source} $benches {
        set deck [file join $deck_folder ota_study_${name}_$bench.sp]
        file copy -force $source $deck
        foreach corner $corners {
            foreach fosc $frequencies {
                lappend queue [list $name $bench $corner $fosc $deck $path]
            }
        }
    }
}

# at most jobs ngspice runs at once
set running 0
set results {}
proc start {} {
    global queue running jobs root bias
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job name bench corner fosc deck netlist
        set command [list tclsh [file join $root bench run.tcl] $deck $corner fosc=$fosc $netlist $bias 2>@1]
        set channel [open |$command r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $job]
        dict set ::output $channel ""
        incr running
    }
    if {$running == 0} {
        set ::done 1
    }
}

proc collect {channel job} {
    global running results
    dict append ::output $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set text [dict get $::output $channel]
    dict unset ::output $channel
    lassign $job name bench corner fosc
    set key [list $name $corner $fosc]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = ([-+.0-9eE]+)$} [string trim $line] -> variable value]} {
            dict set results $key $variable $value
        } elseif {[string match "error:*" [string trim $line]]} {
            dict set results $key error_$bench [string trim $line]
        }
    }
    if {$failed} {
        dict set results $key error_$bench "run failed"
    }
    incr running -1
    start
}

set output {}
set done 0
start
vwait done

# table
proc figure {row name format} {
    if {[dict exists $row $name]} {
        return [format $format [dict get $row $name]]
    }
    return -
}
set heading [format "%-20s %-8s %5s %8s %8s %8s %8s %9s %9s %8s %5s" \
    candidate corner fosc gm0_us drop_pos drop_neg ibias_ua supply_ua ota_ua cin_ff pass]
puts $heading
foreach {name path} $candidates {
    foreach corner $corners {
        foreach fosc $frequencies {
            set key [list $name $corner $fosc]
            set row {}
            if {[dict exists $results $key]} {
                set row [dict get $results $key]
            }
            # pass when both drops are within 15 %
            set pass -
            if {[dict exists $row drop_pct]} {
                set pass [expr {[dict get $row drop_pct] <= 15 ? "yes" : "no"}]
            }
            puts [format "%-20s %-8s %5s %8s %8s %8s %8s %9s %9s %8s %5s" $name $corner $fosc \
                [figure $row gm0_us %.1f] [figure $row drop_pos_pct %.1f] \
                [figure $row drop_neg_pct %.1f] [figure $row ibias_ua %.2f] \
                [figure $row supply_ua %.1f] [figure $row ota_supply_ua %.1f] \
                [figure $row cin_ff %.1f] $pass]
            foreach variable [dict keys $row error_*] {
                puts "    $variable: [dict get $row $variable]"
            }
        }
    }
}
