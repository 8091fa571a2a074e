# tclsh tests/run.tcl [NAME ...]
# runs the project's own tests after `make`; a failing test listed as
# tests:NAME in signoff/pending is reported as a listed miss

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source layout/primitive.tcl

set work [file join $root build tests]
file delete -force $work
file mkdir $work

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

proc fail {message} {
    return -code error -errorcode TEST $message
}

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        fail $message
    }
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# runs a command, returns {status output}
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc grid_cells {} {
    return [split [string trim [exec tclsh layout/cells.tcl signoff/primitives.toml]] \n]
}

proc toml_var {path name} {
    if {![regexp "\n$name\\s*=\\s*\"(\[^\"\]*)\"" [slurp $path] -> value]} {
        fail "$path has no \[vars\] entry $name"
    }
    return $value
}

# figures printed as "name = number"
proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# a bench deck with an ideal cell in place of the extracted one
proc run_bench {deck cell_text name} {
    set text [string map [list "{vdd}" 1.2] [slurp $deck]]
    set lines [split $text \n]
    set text [join [concat [lrange $lines 0 0] [list $cell_text] [lrange $lines 1 end]] \n]
    set path [file join $::work $name.sp]
    spit $path $text
    lassign [run ngspice -b $path] status output
    spit [file join $::work $name.out] $output
    return [list $status [figures $output] $output]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set tests {}
proc test {name body} {
    lappend ::tests $name $body
}

proc run_test {body} {
    eval $body
}

# parameters

set bad_names {
    diffpair_pfet_w4_l0p345_f2    {L = 0.345 um is below 0.35}
    diffpair_nfet_w4_l0p145_f2    {L = 0.145 um is below 0.15}
    diffpair_pfet_w0p415_l0p35_f2 {W = 0.415 um is below 0.42}
    diffpair_pfet_w4p005_l0p35_f4 {W = 4.005 um is above 4 um}
    mirror_nfet_w2_l20p005_u2_r1x1 {L = 20.005 um is above 20 um}
    diffpair_qfet_w4_l0p35_f2     {unknown device type 'qfet'}
    diffpair_pfet_w4_l0p35_f3     {3 fingers per side cannot be common-centroid}
    diffpair_pfet_w3p0012_l0p35_f2 {not on the 0.005 um grid}
    diffpair_pfet_w4_l0p35        {not a primitive's cell name}
    mirror_nfet_w2_l0p5_u2_r0x4   {ratio 0:4 has a side of 0 units}
    mirror_nfet_w2_l0p5_u2_r3x0   {ratio 3:0 has a side of 0 units}
    mirror_nfet_w2_l0p5_u1_r1x1   {cannot centre both sides}
    mirror_pfet_w2_l0p3_u2_r1x1   {L = 0.3 um is below 0.35}
}

test netlist_rejects_bad_parameters {
    foreach {name message} $::bad_names {
        set out [file join $::work $name.spice]
        lassign [run tclsh layout/write_netlist.tcl $name $out] status output
        check {$status != 0} "$name: the netlist writer accepted it"
        check {[string first $message $output] >= 0} "$name: expected '$message', got '$output'"
        check {![file exists $out] && ![file exists $out.part]} "$name: a netlist was written"
    }
}

test layout_rejects_bad_parameters {
    foreach {name message} $::bad_names {
        set out [file join $::work $name.gds]
        set ::env(CELL) $name
        set ::env(GDS) $out
        lassign [run magic -dnull -noconsole -rcfile $::magicrc layout/draw_cell.tcl </dev/null] status output
        check {$status != 0} "$name: the layout generator accepted it"
        check {[string first $message $output] >= 0} "$name: expected '$message' from the generator"
        check {![file exists $out] && ![file exists $out.part]} "$name: a GDS was written"
    }
}

test limits_themselves_accepted {
    foreach name {diffpair_pfet_w0p42_l0p35_f2 diffpair_nfet_w0p42_l0p15_f4 mirror_nfet_w0p42_l0p15_u1_r2x4 \
            diffpair_pfet_w4_l20_f8 mirror_nfet_w2_l20_u2_r1x1} {
        set out [file join $::work $name.spice]
        lassign [run tclsh layout/write_netlist.tcl $name $out] status output
        check {$status == 0} "$name: rejected ($output)"
        check {[file exists $out]} "$name: no netlist written"
    }
}

# the drawing against the netlist, counted from the built GDS

proc netlist_devices {text} {
    set written {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ \S+ (\S+) w=(\S+) l=(\S+)$} $line -> model w l]} {
            dict incr written "$model w=$w l=$l"
        }
    }
    return $written
}

# device counts from gds_devices.py output: cell -> {kind count}
proc gds_devices {paths} {
    lassign [run $::python tests/gds_devices.py {*}$paths] status output
    check {$status == 0} "gds_devices.py failed: $output"
    set drawn {}
    foreach line [split [string trim $output] \n] {
        check {[llength $line] == 5} "gds_devices.py printed '$line'"
        lassign $line cell model w l count
        dict set drawn $cell "$model w=$w l=$l" $count
    }
    return $drawn
}

proc device_mismatch {cell drawn text} {
    if {![dict exists $drawn $cell]} {
        return "$cell: no device found in the GDS"
    }
    set have [lsort -stride 2 [dict get $drawn $cell]]
    set want [lsort -stride 2 [netlist_devices $text]]
    if {$have ne $want} {
        return "$cell: GDS has {$have}, netlist has {$want}"
    }
    return ""
}

test netlist_matches_gds {
    set cells [grid_cells]
    set paths {}
    foreach cell $cells {
        check {[file exists build/gds/$cell.gds]} "build/gds/$cell.gds is missing (run make)"
        lappend paths build/gds/$cell.gds
    }
    set drawn [gds_devices $paths]
    foreach cell $cells {
        set problem [device_mismatch $cell $drawn [slurp build/netlist/$cell.spice]]
        check {$problem eq ""} $problem
    }
}

test device_comparison_sees_a_change {
    set cell diffpair_nfet_w1_l0p35_f2
    set drawn [gds_devices [list build/gds/$cell.gds]]
    set text [slurp build/netlist/$cell.spice]
    check {[device_mismatch $cell $drawn $text] eq ""} "the built cell does not match"
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^XA}]
    set fewer [join [lreplace $lines $first $first] \n]
    check {[device_mismatch $cell $drawn $fewer] ne ""} "a netlist with one device fewer matched"
    set longer [string map {l=0.35 l=0.4} $text]
    check {[device_mismatch $cell $drawn $longer] ne ""} "a netlist with another L matched"
    check {[device_mismatch other_cell $drawn $text] ne ""} "a cell with no GDS matched"
    check {[catch {gds_devices [list tests/cases/no_such.gds]}]} "a missing GDS gave a count"
}

# arrangement

test rows_are_common_centroid {
    foreach cell [concat [grid_cells] {diffpair_pfet_w4_l0p35_f8 mirror_nfet_w2_l0p5_u4_r1x3}] {
        set plan [primitive::dispatch $cell plan]
        set totals {A 0 B 0}
        foreach row [dict get $plan rows] {
            set gates [dict get $row gates]
            foreach letter {A B} {
                set centre [arrange::centroid $gates $letter]
                check {abs($centre) < 1e-9} "$cell: $letter centred at $centre pitches"
                dict incr totals $letter [llength [lsearch -all $gates $letter]]
            }
            arrange::strips [dict get $row start] $gates
        }
        set params [cellname::parse $cell]
        if {[dict get $params kind] eq "diffpair"} {
            set expected [list A [dict get $params fingers] B [dict get $params fingers]]
        } else {
            set unit [dict get $params unit]
            set expected [list A [expr {[dict get $params m] * $unit}] B [expr {[dict get $params n] * $unit}]]
        }
        check {$totals eq $expected} "$cell: gates $totals, expected $expected"
    }
}

test arrangement_in_both_orders {
    foreach {a b} {2 8 8 2 4 6 6 4} {
        lassign [arrange::row $a $b] start gates
        check {[llength [lsearch -all $gates A]] == $a && [llength [lsearch -all $gates B]] == $b} \
            "row $a $b gave $gates"
        check {abs([arrange::centroid $gates A]) < 1e-9 && abs([arrange::centroid $gates B]) < 1e-9} \
            "row $a $b is not centred: $gates"
    }
    check {[catch {arrange::row 3 2}]} "an odd gate count was arranged"
}

test pair_rows_abba_over_baab {
    set plan [primitive::dispatch diffpair_pfet_w1_l1_f4 plan]
    set rows [lmap row [dict get $plan rows] {join [dict get $row gates] ""}]
    check {$rows eq {ABBA BAAB}} "four fingers per side drew $rows"
    set plan [primitive::dispatch diffpair_nfet_w1_l1_f2 plan]
    set rows [lmap row [dict get $plan rows] {join [dict get $row gates] ""}]
    check {$rows eq {ABBA}} "two fingers per side drew $rows"
}

# the list of cells

test cell_list_skips_comments {
    lassign [run tclsh layout/cells.tcl tests/cases/commented_cells.toml] status output
    check {$status == 0} "commented_cells.toml: $output"
    check {[split $output \n] eq {diffpair_pfet_w1_l1_f2 mirror_nfet_w2_l2_u2_r1x1}} "listed '$output'"
}

test cell_list_refuses_bad_input {
    foreach case {garbled_config.toml empty_cells.toml no_such_config.toml} {
        lassign [run tclsh layout/cells.tcl tests/cases/$case] status output
        check {$status != 0} "$case: cells.tcl listed '$output'"
    }
}

test benches_hold_the_chosen_cells {
    foreach {bench var} {pair pair mirror mirror} {
        set cell [toml_var signoff/primitives.toml $var]
        set deck [slurp bench/primitives/$bench.sp]
        check {[regexp -line "^Xdut .* $cell\$" $deck]} "bench/primitives/$bench.sp does not hold $cell"
        check {[lsearch -exact [grid_cells] $cell] >= 0} "$cell is not in the grid"
    }
}

# measurements of the benches, on ideal cells of known answer

proc ideal_cell {case value} {
    return [string map [list @VALUE@ $value] [slurp tests/cases/${case}_ideal.sp]]
}

# the bench on an ideal cell must print the signed figure and its magnitude
# within 1 % of the expected one, for each {value expected} of the cases
proc known_answer {bench cases signed magnitude} {
    foreach {value expected} $cases {
        lassign [run_bench bench/primitives/$bench.sp [ideal_cell $bench $value] ${bench}_$value] status found
        check {$status == 0} "$bench bench on $value failed"
        check {[dict exists $found $signed] && [dict exists $found $magnitude]} \
            "$bench on $value: figures missing in [dict keys $found]"
        set tolerance [expr {abs($expected) * 0.01}]
        check {[near [dict get $found $signed] $expected $tolerance]} \
            "$bench on $value: $signed = [dict get $found $signed], expected $expected"
        check {[near [dict get $found $magnitude] [expr {abs($expected)}] $tolerance]} \
            "$bench on $value: $magnitude = [dict get $found $magnitude]"
    }
}

test pair_offset_known_answer {
    known_answer pair {50u 50 -50u -50 2m 2000} offset_signed_uv offset_uv
}

test pair_offset_outside_sweep_prints_nothing {
    lassign [run_bench bench/primitives/pair.sp [ideal_cell pair 30m] pair_30m] status found
    check {![dict exists $found offset_uv] && ![dict exists $found offset_signed_uv]} \
        "an offset outside the sweep printed a figure"
}

test mirror_ratio_known_answer {
    known_answer mirror {0.005 0.5 -0.005 -0.5 0.02 2} ratio_signed_pct ratio_error_pct
}

test mirror_bench_without_cell_prints_nothing {
    lassign [run_bench bench/primitives/mirror.sp "" mirror_missing] status found output
    check {![dict exists $found ratio_error_pct]} "a run with no cell printed ratio_error_pct"
}

# single devices at a corner

proc corner_figures {deck corner} {
    lassign [run tclsh bench/run.tcl $deck $corner] status output
    spit [file join $::work [file rootname [file tail $deck]].$corner.out] $output
    check {$status == 0} "$deck at $corner failed: [lindex [split $output \n] end]"
    return [figures $output]
}

# a band is a factor either way (x), an absolute one (+-) or a relative one (%)
proc in_band {value expected band} {
    switch -regexp -matchvar match -- $band {
        {^x(.+)$} {
            set factor [lindex $match 1]
            return [expr {$value >= $expected / $factor && $value <= $expected * $factor}]
        }
        {^\+-(.+)$} {
            return [near $value $expected [lindex $match 1]]
        }
        {^(.+)%$} {
            return [near $value $expected [expr {abs($expected) * [lindex $match 1] / 100.0}]]
        }
    }
    error "unknown band '$band'"
}

# corner, figure, the architecture's value, band
# ff_hot has low passives: its MiM density is held to the nominal 2.0 fF/um2
set architecture_figures {
    ff_hot  leak_pfet_l0p35_na_per_um 280  x1.6
    ff_hot  leak_pfet_l0p5_na_per_um  47   x1.6
    ff_hot  leak_pfet_l1_na_per_um    4.6  x1.6
    ff_hot  leak_nfet_l0p35_na_per_um 0.03 x1.6
    ff_hot  mim_density_ff_per_um2    2.0  15%
    ss_cold vsg_pfet_w80_l0p35_i31u_v 0.57 +-0.04
    ss_cold mim_density_ff_per_um2    2.23 15%
}

test device_figures_match_architecture {
    foreach corner {ff_hot ss_cold} {
        set found($corner) [corner_figures bench/devices.sp $corner]
    }
    set misses {}
    foreach {corner name expected band} $::architecture_figures {
        if {![dict exists $found($corner) $name]} {
            lappend misses "$name missing at $corner"
            continue
        }
        set value [dict get $found($corner) $name]
        if {![in_band $value $expected $band]} {
            lappend misses "$name = $value at $corner, the design plan's figure is $expected ($band)"
        }
    }
    check {[llength $misses] == 0} [join $misses "; "]
}

test device_runner_refuses_bad_input {
    foreach {arguments message} {
        {bench/devices.sp nocorner}            {no corner named 'nocorner'}
        {tests/cases/no_such_deck.sp tt}       {no such deck}
        {bench/devices.sp tt itail25u}         {is not NAME=VALUE}
        {bench/devices.sp tt =25u}             {is not NAME=VALUE}
        {bench/devices.sp tt itail=}           {is not NAME=VALUE}
        {bench/devices.sp tt itail=25u=1}      {is not NAME=VALUE}
        {tests/cases/broken_deck.sp tt}        {ngspice exited with status}
    } {
        lassign [run tclsh bench/run.tcl {*}$arguments] status output
        check {$status != 0} "bench/run.tcl $arguments exited 0"
        check {[string first $message $output] >= 0} "bench/run.tcl $arguments: expected '$message', got '[lindex [split $output \n] end]'"
    }
}

# the open items

proc pending_problems {path} {
    set problems {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            lappend problems "row without a reason: '$line'"
            continue
        }
        if {[string first * $key] >= 0} {
            lappend problems "wildcard row: $key"
        }
        if {![regexp {^(primitives|ota|qosc|buffer|agc|crossings|tests)[-:]} $key]} {
            lappend problems "row outside the specification's names: $key"
        }
    }
    return $problems
}

test pending_rows_are_explicit {
    set problems [pending_problems signoff/pending]
    check {[llength $problems] == 0} [join $problems "; "]
}

test pending_check_refuses_bad_rows {
    foreach case {pending_wildcard.txt pending_no_reason.txt pending_foreign.txt} {
        check {[llength [pending_problems tests/cases/$case]] > 0} "$case passed the pending check"
    }
    check {[catch {pending_problems tests/cases/no_such_pending.txt}]} "a missing pending file passed"
}

# run

set listed {}
if {[file exists signoff/pending]} {
    foreach line [split [slurp signoff/pending] \n] {
        if {[regexp {^tests:(\S+)} $line -> name]} {
            lappend listed $name
        }
    }
}

set only $argv
set passed 0
set failed 0
set status 0
foreach {name body} $tests {
    if {[llength $only] && [lsearch -exact $only $name] < 0} {
        continue
    }
    set error [catch {run_test $body} message]
    set miss [expr {[lsearch -exact $listed $name] >= 0}]
    if {$error} {
        incr failed
        if {$miss} {
            puts "MISS $name (listed in signoff/pending): $message"
        } else {
            puts "FAIL $name: $message"
            set status 1
        }
    } else {
        incr passed
        if {$miss} {
            puts "FAIL $name passes but is listed as tests:$name in signoff/pending"
            set status 1
        } else {
            puts "ok   $name"
        }
    }
}
puts "$passed passed, $failed failed"
exit $status
