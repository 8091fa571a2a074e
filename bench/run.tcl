# tclsh bench/run.tcl [--corners FILE] DECK CORNER [NAME=VALUE ...] [CELLS.spice ...]
# runs a plain ngspice deck at a corner of signoff/corners.toml, or of FILE, with the
# sign-off tool's model header, in build/bench/DECK/CORNER[_NAME_VALUE...][_CELL..._CRC]
# and prints what it printed; CELL are the cell files' names and CRC is a CRC-32 of
# their full paths

proc stop {message} {
    puts stderr $message
    exit 1
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench run_folder.tcl]
set corners_path [file join $root signoff corners.toml]

if {[lindex $argv 0] eq "--corners"} {
    if {[llength $argv] < 2} {
        stop "--corners needs a file"
    }
    set corners_path [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {
    stop "usage: tclsh bench/run.tcl \[--corners FILE\] DECK CORNER \[NAME=VALUE ...\] \[CELLS.spice ...\]"
}
lassign $argv deck corner
set deck [file normalize $deck]
if {![file isfile $deck]} {
    stop "$deck: no such deck"
}
if {![file isfile $corners_path]} {
    stop "$corners_path: no such corners file"
}
if {![info exists ::env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}

# parameters
set params {}
set cell_files {}
foreach pair [lrange $argv 2 end] {
    if {[string match *.spice $pair]} {
        if {![file isfile $pair]} {
            stop "$pair: no such cell netlist"
        }
        lappend cell_files [file normalize $pair]
        continue
    }
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([-+.A-Za-z0-9_]+)$} $pair -> name value]} {
        stop "'$pair' is not NAME=VALUE"
    }
    lappend params $name $value
}

# corners file
set corners {}
set current {}
set inside 0
foreach line [split [slurp $corners_path] \n] {
    regsub {#.*$} $line "" line
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {$line eq "\[\[corner\]\]"} {
        if {$inside} {
            lappend corners $current
        }
        set current {}
        set inside 1
        continue
    }
    if {!$inside || ![regexp {^([a-z_]+)\s*=\s*(?:"([^"]*)"|([-+.0-9eE]+))$} $line -> key text number]} {
        stop "$corners_path: cannot read '$line'"
    }
    dict set current $key [expr {$number ne "" ? $number : $text}]
}
if {$inside} {
    lappend corners $current
}

set found ""
foreach entry $corners {
    if {[dict exists $entry name] && [dict get $entry name] eq $corner} {
        set found $entry
    }
}
if {$found eq ""} {
    stop "$corners_path: no corner named '$corner'"
}
foreach key {process vdd temp} {
    if {![dict exists $found $key]} {
        stop "$corners_path: corner $corner has no $key"
    }
}
set process [dict get $found process]
set vdd [dict get $found vdd]
set temp [dict get $found temp]

# tt names no passives corner, which is the nominal one
if {[dict exists $found res] != [dict exists $found cap]} {
    stop "$corners_path: corner $corner gives one of res and cap without the other"
}
if {[dict exists $found res]} {
    set res [dict get $found res]
    set cap [dict get $found cap]
    foreach value [list $res $cap] {
        if {$value ni {high low}} {
            stop "$corners_path: corner $corner has res or cap '$value', not high or low"
        }
    }
    set res_corner $res
    set cap_corner $cap
    set rescap res_${res}__cap_${cap}
    set passives "res $res, cap $cap"
} else {
    set res_corner nom
    set cap_corner nom
    set rescap res_typical__cap_typical
    set passives "res nominal, cap nominal"
}

# model header, as the sign-off tool writes it
set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set header [list "* corner $corner: $process, $vdd V, $temp C, $passives"]
foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
    lappend header ".param $name=0"
}
foreach name {corner_factor process_mc_factor mismatch_factor} {
    lappend header ".param $name=1"
}
set includes [list \
    continuous/parameters_fet_$process.spice \
    continuous/parameters_res_$res_corner.spice \
    continuous/parameters_cap_$cap_corner.spice]
foreach name {global fet bjt diodes resistors capacitors} {
    lappend includes continuous/models_$name.spice
}
lappend includes corners/$process.spice corners/$process/specialized_cells.spice \
    rescap/$rescap.spice rescap/${rescap}__lin.spice
foreach include $includes {
    set path $combined/$include
    if {![file isfile $path]} {
        stop "$path: no such model file for corner $corner"
    }
    lappend header ".include $path"
}
lappend header ".temp $temp" ".param vdd=$vdd"
foreach {name value} $params {
    lappend header ".param $name=$value"
}
foreach path $cell_files {
    lappend header ".include $path"
}

# $ROOT as the sign-off tool fills it
set deck_text [string map [list {$ROOT} $root] [slurp $deck]]

# the deck's title stays the first line
set lines [split $deck_text \n]
set text [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]

# run folder
set folder [run_folder $root $deck $corner $params $cell_files]
file mkdir $folder
set handle [open [file join $folder run.sp] w]
puts -nonewline $handle $text
close $handle
file copy -force [file join $combined spinit] [file join $folder .spiceinit]

# run; ngspice's notes on stderr land inside lines of stdout when the two share
# a pipe, so stderr goes to a file and is printed after stdout
cd $folder
set status [catch {exec ngspice -b run.sp 2>run.stderr} output options]
set notes [slurp run.stderr]
if {$status} {
    set code [dict get $options -errorcode]
    regsub {\nchild process exited abnormally$} $output "" output
    puts $output
    puts -nonewline $notes
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        stop "[file tail $deck] at $corner: ngspice exited with status [lindex $code 2]"
    }
    stop "[file tail $deck] at $corner: ngspice did not run ([lindex $code 0])"
}
puts $output
puts -nonewline $notes
