# tclsh tests/run.tcl [NAME ...]
# runs the project's own tests after `make`; a failing test listed as
# tests:NAME in signoff/pending is reported as a listed miss

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source layout/primitive.tcl

# each run works in build/tests/PID, and its benches run there too, so that two
# runs in one tree stay apart; folders of runs that have ended are removed
set runs [file join $root build tests]
file mkdir $runs
foreach entry [glob -nocomplain -directory $runs *] {
    set name [file tail $entry]
    if {![regexp {^[0-9]+$} $name] || ![file exists /proc/$name]} {
        file delete -force $entry
    }
}
set work [file join $runs [pid]]
file delete -force $work
file mkdir $work
set env(BENCH_RUNS) [file join $work bench]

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
    mirror_nfet_w2_l0p5_u1_r1x4   {such as the A of BBABB, would put its drain strip beside a gate of the other side}
    mimcap_w1p995_l10_u4          {MiM unit W = 1.995 um is below 2 um}
    mimcap_w10_l30p005_u1         {MiM unit L = 30.005 um is above 30 um}
    mimcap_w10_l10_u3             {3 units per side cannot be common-centroid}
    mimcap_w10_l10_u0             {at least one unit per side}
    mimcap_w10_l10_u10            {more than the 8 drawn in one row}
    limiter_w4_l0p5_f6            {6 fingers per device cannot be centred}
    limiter_w4_l0p145_f8          {L = 0.145 um is below 0.15}
    limiter_w4_l0p5_f68           {more than the 64 drawn in one row}
    guardring_p_w0p285__diffpair_nfet_w4_l0p35_f4 {ring width 0.285 um is below 0.29 um}
    guardring_q_w0p29__diffpair_nfet_w4_l0p35_f4  {unknown ring kind 'q'}
    guardring_n_w0p29__diffpair_nfet_w8_l0p35_f4  {W = 8 um is above 4 um}
    guardring_p_w0p29__diffpair_nfet_w8p005_l0p35_f4 {W = 8.005 um is above 8 um}
    guardring_p_w0p29__mimcap_w10_l10_u4          {a ring encloses a transistor primitive}
    guardring_p_w0p29__diffpair_nfet_w4_l0p35     {not a primitive's cell name}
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
            diffpair_pfet_w4_l20_f8 mirror_nfet_w2_l20_u2_r1x1 mimcap_w2_l2_u1 mimcap_w30_l30_u8 \
            limiter_w0p42_l0p15_f4 limiter_w4_l20_f64 guardring_p_w0p29__diffpair_nfet_w8_l0p35_f4 \
            guardring_n_w2__mirror_pfet_w8_l0p35_u2_r1x1} {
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
        } elseif {[regexp {^X\S+ \S+ \S+ (sky130_fd_pr__cap_mim_m3_1) w=(\S+) l=(\S+)$} $line -> model w l]} {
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

    # a MiM pair of oblong units, drawn here because the grid's units are square
    set cell mimcap_w5_l10_u2
    set gds [file join $::work $cell.gds]
    set ::env(CELL) $cell
    set ::env(GDS) $gds
    lassign [run magic -dnull -noconsole -rcfile $::magicrc layout/draw_cell.tcl </dev/null] status output
    check {$status == 0} "$cell could not be drawn: $output"
    set drawn [gds_devices [list $gds]]
    set text [primitive::dispatch $cell netlist]
    check {[device_mismatch $cell $drawn $text] eq ""} "[device_mismatch $cell $drawn $text]"
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^XB}]
    set fewer [join [lreplace $lines $first $first] \n]
    check {[device_mismatch $cell $drawn $fewer] ne ""} "a MiM netlist with one unit fewer matched"
    set swapped [string map {"w=5 l=10" "w=10 l=5"} $text]
    check {[device_mismatch $cell $drawn $swapped] ne ""} "a MiM netlist with W and L swapped matched"
    set smaller [string map {"w=5 l=10" "w=5 l=9.5"} $text]
    check {[device_mismatch $cell $drawn $smaller] ne ""} "a MiM netlist with another unit size matched"

    # metal alone: neither a transistor nor a MiM capacitor
    set bare [file join $::work bare_metal.gds]
    lassign [run $::python -c "import klayout.db as db; layout = db.Layout(); cell = layout.create_cell('bare'); cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000)); layout.write('$bare')"] status output
    check {$status == 0 && [file exists $bare]} "no bare GDS written: $output"
    check {[catch {gds_devices [list $bare]} message] && [string match "*no transistor or MiM capacitor found*" $message]} \
        "a GDS with no device gave a count"
}

# arrangement

test rows_are_common_centroid {
    foreach cell [concat [grid_cells] {diffpair_pfet_w4_l0p35_f8 mirror_nfet_w2_l0p5_u4_r1x3 \
            limiter_w2_l0p5_f4 limiter_w2_l0p5_f64}] {
        # a ringed cell by the cell inside it; the MiM pair has a test of its own
        regexp {^guardring_[a-z0-9]+_w[0-9p]+__(.+)$} $cell -> cell
        if {[string match mimcap_* $cell]} {
            continue
        }
        set params [cellname::parse $cell 1]
        set plan [[dict get $params kind]::plan $params]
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
        if {[dict get $params kind] in {diffpair limiter}} {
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

# the MiM row: U units a side, one centroid from U = 2, and a half turn that
# maps A onto B except at U = 2, where ABBA is the only centred order
test mim_row_centred_and_point_symmetric {
    set cells [lsearch -all -inline [grid_cells] mimcap_*]
    foreach units {2 6 8} {
        lappend cells mimcap_w5_l10_u$units
    }
    foreach cell $cells {
        set plan [primitive::dispatch $cell plan]
        set order [dict get $plan order]
        set units [dict get [cellname::parse $cell] units]
        foreach letter {A B} {
            check {[llength [lsearch -all $order $letter]] == $units} "$cell: [join $order {}] has not $units units of $letter"
        }
        if {$units > 1} {
            set offset [expr {[arrange::centroid $order A] - [arrange::centroid $order B]}]
            check {abs($offset) < 1e-9} "$cell: [join $order {}] has its centroids $offset units apart"
        }
        if {$units != 2} {
            check {[lreverse $order] eq [arrange::swapped $order]} "$cell: [join $order {}] turned is not the same with A and B exchanged"
        }
        set lines [regexp -all -inline -line {^X.*$} [primitive::dispatch $cell netlist]]
        check {[llength $lines] == 2 * $units} "$cell: [llength $lines] units in the netlist"
    }
    check {[join [mimcap::order 4] ""] eq "ABBABAAB"} "four units a side drew [join [mimcap::order 4] {}]"
}

test limiter_row_ends_on_out {
    foreach cell [concat [lsearch -all -inline [grid_cells] limiter_*] {limiter_w2_l0p5_f4 limiter_w2_l0p5_f64}] {
        set plan [primitive::dispatch $cell plan]
        check {[dict get $plan nets S] eq "out"} "$cell: the shared strips are [dict get $plan nets S]"
        set row [lindex [dict get $plan rows] 0]
        set strips [arrange::strips [dict get $row start] [dict get $row gates]]
        foreach index {0 1 end-1 end} {
            check {[lindex $strips $index] eq "S"} "$cell: strip $index is [lindex $strips $index]"
        }
        set dummies [regexp -all -inline -line {^XD\S* .*$} [primitive::dispatch $cell netlist]]
        check {[llength $dummies] == 2} "$cell: [llength $dummies] dummies"
        foreach line $dummies {
            check {[lrange $line 1 3] eq {out out out}} "$cell: dummy '$line'"
        }
    }
}

# guard rings and the ring check

proc rings {args} {
    lassign [run $::python checks/rings.py {*}$args] status output
    regsub {\nchild process exited abnormally$} $output "" output
    spit [file join $::work rings.[llength [glob -nocomplain [file join $::work rings.*.out]]].out] $output
    return [list $status $output]
}

proc ring_case {script args} {
    lassign [run $::python tests/cases/rings/$script {*}$args] status output
    check {$status == 0} "$script $args: $output"
}

proc ringed_pairs {} {
    return [lsearch -all -inline -regexp [grid_cells] {^guardring_(p_.*__diffpair_nfet|n_.*__diffpair_pfet)_}]
}

test ring_check_passes_ringed_pairs {
    set cells [ringed_pairs]
    check {[llength $cells] >= 2} "the grid has [llength $cells] ringed pairs"
    foreach cell $cells {
        lassign [rings build/gds/$cell.gds] status output
        check {$status == 0 && [regexp {^ok } $output]} "$cell: $output"
    }
}

test ring_check_fails_unringed_pair {
    foreach cell {diffpair_nfet_w4_l0p35_f4 diffpair_pfet_w4_l0p35_f4} {
        lassign [rings build/gds/$cell.gds] status output
        check {$status == 1 && [string first "no closed ring encloses it" $output] >= 0} "$cell: $output"
    }
}

test ring_check_fails_missing_segment {
    foreach cell [ringed_pairs] {
        foreach side {left right top bottom} {
            set cut [file join $::work $cell.$side.gds]
            ring_case cut_side.py build/gds/$cell.gds $cut $side
            lassign [rings $cut] status output
            check {$status == 1 && [string first "no closed ring encloses it" $output] >= 0} \
                "$cell without its $side side: $output"
        }
    }
}

test ring_check_fails_wrong_kind {
    foreach {cell needs} {
        guardring_p_w0p5__diffpair_pfet_w4_l0p35_f4 {only a p+ ring in the substrate encloses it}
        guardring_n_w0p29__diffpair_nfet_w1_l1_f2 {only an n+ ring in an n-well encloses it}
    } {
        lassign [rings build/gds/$cell.gds] status output
        check {$status == 1 && [string first $needs $output] >= 0} "$cell: $output"
    }
}

test ring_check_two_pairs_either_order {
    set ringed build/gds/guardring_p_w0p29__diffpair_nfet_w4_l0p35_f4.gds
    set bare build/gds/diffpair_nfet_w4_l0p35_f4.gds
    foreach {name first second} [list ringed_first $ringed $bare bare_first $bare $ringed] {
        set path [file join $::work two_$name.gds]
        ring_case two_cells.py $path $first $second
        lassign [rings $path] status output
        set lines [split [string trim $output] \n]
        check {[llength $lines] == 2} "$name: expected a line for each pair, got '$output'"
        check {[llength [lsearch -all -regexp $lines {^ok }]] == 1} "$name: one pair should pass: $output"
        check {[llength [lsearch -all -regexp $lines {^FAIL .*no closed ring}]] == 1} "$name: one pair should fail: $output"
        check {$status == 1} "$name: exit $status"
    }
}

test ring_check_refuses_bad_input {
    foreach {path needs} {
        tests/cases/rings/no_such.gds {cannot read the GDS}
        tests/cases/rings/not_a_gds.gds {cannot read the GDS}
        build/gds/mirror_nfet_w2_l0p5_u2_r1x4.gds {no diffpair cell found}
    } {
        lassign [rings $path] status output
        check {$status == 2 && [string first $needs $output] >= 0} "$path: exit $status, '$output'"
    }
    lassign [rings] status output
    check {$status == 2} "no file: exit $status"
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
    foreach {bench var} {pair pair mirror mirror limiter limiter mimpair mim} {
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

# the limiter's knee difference, D1 over D2; the ideal cell's junctions sit
# 10 mV apart at a value of 0.01
proc limiter_knee_case {value name} {
    return [run_bench bench/primitives/limiter.sp [ideal_cell limiter_pair $value] $name]
}

test limiter_knee_known_answer {
    foreach {value expected} {0.013 3 0.007 -3 0.06 50 -0.04 -50 0.01 0} {
        lassign [limiter_knee_case $value limiter_knee_$value] status found
        check {$status == 0} "limiter bench on $value failed"
        foreach name {knee_delta_mv knee_delta_signed_mv vgs_lo_mv vgs_hi_mv} {
            check {[dict exists $found $name]} "limiter on $value: no $name among [dict keys $found]"
        }
        set tolerance [expr {max(abs($expected) * 0.01, 0.05)}]
        set signed [dict get $found knee_delta_signed_mv]
        check {[near $signed $expected $tolerance]} "limiter on $value: knee_delta_signed_mv = $signed, expected $expected"
        check {[near [dict get $found knee_delta_mv] [expr {abs($expected)}] $tolerance]} \
            "limiter on $value: knee_delta_mv = [dict get $found knee_delta_mv], expected [expr {abs($expected)}]"
        set difference [expr {[dict get $found vgs_lo_mv] - [dict get $found vgs_hi_mv]}]
        check {[near $difference $expected $tolerance]} "limiter on $value: vgs_lo_mv - vgs_hi_mv = $difference"
    }
}

test limiter_knee_without_cell_prints_nothing {
    lassign [run_bench bench/primitives/limiter.sp "" limiter_knee_missing] status found
    check {![dict exists $found knee_delta_mv] && ![dict exists $found knee_delta_signed_mv]} \
        "a run with no cell printed a knee figure"
}

# a knee current of zero or of the wrong sign, and a cell whose D2 is open
test limiter_knee_refuses_bad_input {
    set deck [slurp bench/primitives/limiter.sp]
    check {[regexp -line {^\.param iknee = \S+$} $deck]} "bench/primitives/limiter.sp has no .param iknee line"
    set cell [ideal_cell limiter_pair 0.013]
    foreach {case current} {zero 0 negative -0.8313u} {
        regsub -line {^\.param iknee = \S+$} $deck ".param iknee = $current" text
        spit [file join $::work limiter_knee_$case.sp] $text
        lassign [run_bench [file join $::work limiter_knee_$case.sp] $cell limiter_knee_${case}_run] status found
        check {![dict exists $found knee_delta_mv] && ![dict exists $found vgs_lo_mv]} \
            "a knee current of $current printed [printed $found knee_delta_mv]"
    }
    regsub -line {^Db .*$} $cell "" open
    lassign [run_bench bench/primitives/limiter.sp $open limiter_knee_open] status found
    check {![dict exists $found knee_delta_mv] && ![dict exists $found vgs_hi_mv]} \
        "a cell with D2 open printed [printed $found knee_delta_mv]"
}

test limiter_knee_current_follows_sizing {
    set deck [slurp bench/primitives/limiter.sp]
    check {[regexp -line {^\.param iknee = ([0-9.eE+-]+)u$} $deck -> current]} \
        "bench/primitives/limiter.sp has no .param iknee in uA"
    set params [sizing_params sizing/params.tcl qosc]
    check {[dict exists $params knee_ua]} "sizing/params.tcl has no qosc knee_ua"
    set sized [dict get $params knee_ua]
    check {[near_pct $current $sized 1]} "the bench's knee current is $current uA, the sizing's $sized uA"
}

# second method: one kit device of the same W, L and nf at the knee current; a
# factor of 2 in the current moves Vgs by 25 mV and the standard-threshold nfet
# by 96 mV, so the two must agree within 2 mV
test limiter_knee_against_a_single_device {
    set cell build/netlist/limiter_w4_l0p5_f60.spice
    check {[file exists $cell]} "$cell is missing (make $cell)"
    lassign [bench_case bench/primitives/limiter.sp limiter_knee_schematic {} [list $cell]] status output
    check {$status == 0} "the limiter bench failed: [lindex [split $output \n] end]"
    set found [figures $output]
    lassign [bench_case tests/cases/limiter_knee_device.sp limiter_knee_device {} {}] status output
    check {$status == 0} "limiter_knee_device.sp failed: [lindex [split $output \n] end]"
    set single [figure [figures $output] knee_vgs_mv limiter_knee_device]
    foreach name {vgs_lo_mv vgs_hi_mv} {
        set value [figure $found $name limiter_knee_schematic]
        check {[near $value $single 2]} "$name = $value at tt, the single device gives $single"
    }
}

# the MiM pair: the ideal cell puts 10 fF between the top plates, which the bench
# must count in both sides, so each side reads 800 fF times (1 +- VALUE / 200)
test mim_mismatch_known_answer {
    known_answer mimpair {2 2 -2 -2 0.99 0.99 -0.99 -0.99 1.01 1.01 -1.01 -1.01} mismatch_signed_pct mismatch_pct
    foreach {value ca cb} {2 808 792 -2 792 808} {
        lassign [run_bench bench/primitives/mimpair.sp [ideal_cell mimpair $value] mimpair_sides_$value] status found
        foreach {name expected} [list ca_ff $ca cb_ff $cb] {
            set measured [figure $found $name mimpair_$value]
            check {[near_pct $measured $expected 0.1]} "mimpair on $value: $name = $measured, expected $expected"
        }
    }
}

test mim_bench_without_cell_prints_nothing {
    lassign [run_bench bench/primitives/mimpair.sp "" mimpair_missing] status found
    check {![dict exists $found mismatch_pct] && ![dict exists $found mismatch_signed_pct]} \
        "a run with no cell printed [printed $found mismatch_pct]"
}

# top plate B joined to nothing, which reads no capacitance; with only Cb gone
# the 10 fF to plate A would still be read as side B
test mim_bench_open_side_prints_nothing {
    regsub -all -line {^(Cb|Ctop) .*$} [ideal_cell mimpair 0] "" open
    lassign [run_bench bench/primitives/mimpair.sp $open mimpair_open] status found
    check {![dict exists $found mismatch_pct]} "a pair with side B open printed [printed $found mismatch_pct]"
}

# second method: the kit's cap_mim_m3_1 gives Ca (W + dw)(L + dw) a unit, 2.0 fF/um2
# and 0.15 um at tt. The bench on the written netlist must agree within 0.5 %, which
# a factor of 2, a lost unit or L written as W in an oblong unit would break; the
# formula is the same with W and L exchanged, so a swap is left to netlist_matches_gds
proc mim_hand_ff {w l units} {
    return [expr {$units * 2.0 * ($w + 0.15) * ($l + 0.15)}]
}

test mim_pair_against_the_hand_formula {
    set chosen [toml_var signoff/primitives.toml mim]
    set oblong mimcap_w5_l20_u2
    set path [file join $::work $oblong.spice]
    lassign [run tclsh layout/write_netlist.tcl $oblong $path] status output
    check {$status == 0} "$oblong: $output"
    foreach {cell netlist} [list $chosen build/netlist/$chosen.spice $oblong $path] {
        check {[file exists $netlist]} "$netlist is missing (make $netlist)"
        set params [cellname::parse $cell]
        set expected [mim_hand_ff [dict get $params w] [dict get $params l] [dict get $params units]]
        lassign [bench_case bench/primitives/mimpair.sp mim_hand_$cell {} [list $netlist] [list $chosen $cell]] status output
        check {$status == 0} "the mimpair bench on $cell failed: [lindex [split $output \n] end]"
        set found [figures $output]
        foreach name {ca_ff cb_ff} {
            set value [figure $found $name mim_hand_$cell]
            check {[near_pct $value $expected 0.5]} "$cell: $name = $value at tt, the formula gives $expected"
        }
    }
}

# the worst-corner table, from kept outputs: the worst at tt and at ff_hot, a
# negative signed figure beside a larger positive one, and outputs that must stop it
proc mim_table {name args} {
    set out [file join $::work $name.rst]
    lassign [run tclsh checks/mim_table.tcl $out --from tests/cases/mim_table {*}$args] status output
    return [list $status $output $out]
}

test mim_table_picks_the_worst_corner {
    lassign [mim_table mim_table_worst mimcap_w5_l5_u1 mimcap_w5_l5_u4] status output out
    check {$status == 0} "mim_table.tcl failed: $output"
    set lines [split [slurp $out] \n]
    foreach {cell expected} {
        mimcap_w5_l5_u1 {57.1 57.385 0.5 tt}
        mimcap_w5_l5_u4 {230.2 229.97 0.7 ff_hot}
    } {
        set at [lsearch -exact $lines "   * - $cell"]
        check {$at >= 0} "$out has no row $cell"
        set cells [lmap line [lrange $lines [expr {$at + 1}] [expr {$at + 4}]] {regsub {^\s*- } $line ""}]
        check {$cells eq $expected} "$cell: '[join $cells {', '}]', expected '[join $expected {', '}]'"
    }
}

test mim_table_refuses_bad_input {
    foreach {cell message} {
        mimcap_w10_l10_u1 {no mismatch_pct at ff_cold}
        mimcap_w10_l10_u4 {no ca_ff at ss_hot}
        mimcap_w20_l20_u1 {is not a run on the extracted netlist}
        mimcap_w20_l20_u4 {no such run output}
    } {
        lassign [mim_table mim_table_$cell mimcap_w5_l5_u1 $cell] status output out
        check {$status != 0} "$cell: mim_table.tcl passed"
        check {[string first $message $output] >= 0} "$cell: expected '$message', got '$output'"
        check {![file exists $out]} "$cell: a table was written"
    }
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

# two runs at once of one deck and corner, with cell files of one name in two folders
test bench_runs_apart_by_cell_file {
    set runs [file join $::env(BENCH_RUNS) run_folder_deck]
    file delete -force $runs
    set cells [dict create low tests/cases/run_folder_low/divider.spice high tests/cases/run_folder_high/divider.spice]
    set channels {}
    dict for {side path} $cells {
        lappend channels $side [open "|tclsh bench/run.tcl tests/cases/run_folder_deck.sp tt $path 2>@1"]
    }
    foreach {side channel} $channels {
        set output($side) [read $channel]
        set status($side) [catch {close $channel} message($side)]
        spit [file join $::work run_folder_$side.out] $output($side)
    }

    foreach {side ratio} {low 0.25 high 0.75} {
        check {!$status($side)} "$side: bench/run.tcl failed: $message($side)"
        set value [figure [figures $output($side)] ratio run_folder_$side]
        check {[near $value $ratio 1e-6]} "$side: ratio = $value, expected $ratio"
    }

    set folders [lsort [glob -nocomplain -type d -directory $runs *]]
    check {[llength $folders] == 2} "two runs left [llength $folders] run folders: $folders"
    set included {}
    foreach folder $folders {
        set run [file join $folder run.sp]
        check {[file isfile $run]} "$folder has no run.sp"
        set lines [regexp -all -inline -line {^\.include .*/divider\.spice$} [slurp $run]]
        check {[llength $lines] == 1} "$run includes [llength $lines] divider cell files"
        dict for {side path} $cells {
            if {[lindex $lines 0] eq ".include [file normalize $path]"} {
                lappend included $side
            }
        }
    }
    check {[lsort $included] eq {high low}} "the run folders include the cell files of '$included', expected low and high"
}

# two cell files of 200-character names would make a run folder name past 255 bytes
test bench_run_folder_long_cell_names {
    set runs [file join $::env(BENCH_RUNS) run_folder_deck]
    file delete -force $runs
    set long [string repeat d 199]
    set first [file join $::work ${long}1.spice]
    set second [file join $::work ${long}2.spice]
    file copy -force tests/cases/run_folder_low/divider.spice $first
    spit $second "* no subcircuit\n"
    lassign [run tclsh bench/run.tcl tests/cases/run_folder_deck.sp tt $first $second] status output
    spit [file join $::work run_folder_long.out] $output
    check {$status == 0} "bench/run.tcl failed: [lindex [split $output \n] end]"
    set value [figure [figures $output] ratio run_folder_long]
    check {[near $value 0.25 1e-6]} "ratio = $value, expected 0.25"
    set folders [glob -nocomplain -type d -directory $runs *]
    check {[llength $folders] == 1} "one run left [llength $folders] run folders"
    set name [file tail [lindex $folders 0]]
    check {[regexp {^tt_d{119}_[0-9a-f]{8}$} $name]} "run folder $name is not tt, 119 characters of the names and a checksum"
}

# ngspice lowercases the value of a plain set, so a deck that keeps the project's
# root in a variable must find its includes under a root with capitals
test bench_root_keeps_case {
    set root [file join $::work CaseRoot]
    file mkdir $root
    spit [file join $root probe.inc] "*ng_script\necho \"probe found\"\n"
    foreach deck {bench/qosc/excess.sp bench/qosc/excess_groups.sp bench/qosc/lag.sp} {
        check {[regexp -line {^\s*\S+ bench_root = \$ROOT$} [slurp $deck] line]} "$deck sets no bench_root from \$ROOT"
        set probe [file join $::work bench_root_[file rootname [file tail $deck]].sp]
        spit $probe "* the line of $deck that keeps the root\n.control\n[string map [list {$ROOT} $root] $line]\nsource \$bench_root/probe.inc\n.endc\n.end\n"
        lassign [run ngspice -b $probe] status output
        check {[regexp -line {^probe found$} $output]} "$deck: '[string trim $line]' loses the root $root: [lindex [split [string trim $output] \n] end]"
    }
}

# two test runs started together in this tree, each with a bench run and
# measurement decks; both must pass and leave this run's folder in place
test test_runs_apart {
    set names {bench_runs_apart_by_cell_file measure_knee_centre_both_orders ota_gm_known_answer}
    set channels {}
    foreach side {first second} {
        lappend channels $side [open "|tclsh tests/run.tcl $names 2>@1"]
    }
    foreach {side channel} $channels {
        set output($side) [read $channel]
        set status($side) [catch {close $channel} message($side)]
        spit [file join $::work test_runs_$side.out] $output($side)
    }
    foreach side {first second} {
        check {!$status($side)} "$side run failed: [lindex [split [string trim $output($side)] \n] end]"
        check {[regexp -line "^[llength $names] passed, 0 failed$" $output($side)]} \
            "$side run: [lindex [split [string trim $output($side)] \n] end]"
    }
    check {[file isdirectory $::work]} "the runs removed this run's folder $::work"
}

# transconductor benches

# a cell file from tests/cases with its placeholders filled, named .spice for bench/run.tcl
proc cell_file {name case {values {}}} {
    set path [file join $::work $name.spice]
    spit $path [string map $values [slurp tests/cases/$case.sp]]
    return $path
}

# a bench of bench/ota through bench/run.tcl at tt; the deck is copied under the
# case's name so that each case runs in its own folder, BENCH_RUNS/tests_NAME
proc ota_bench {bench name params cells} {
    lassign [bench_case bench/ota/$bench.sp $name $params $cells] status output
    check {$status == 0} "$name: bench/run.tcl failed: [lindex [split $output \n] end]"
    return [list [figures $output] $output]
}

# a deck copied under the case's name, its text mapped, run at tt; on a failure
# the first error lines are added to the output
proc bench_case {path name params cells {deck_map {}}} {
    set deck [file join $::work tests_$name.sp]
    spit $deck [string map $deck_map [slurp $path]]
    lassign [run tclsh bench/run.tcl $deck tt {*}$params {*}$cells] status output
    spit [file join $::work $name.out] $output
    if {$status != 0} {
        set problems [lsearch -all -inline -regexp [split $output \n] {(?i)error|no such|cannot}]
        append output \n [join [lrange $problems 0 4] \n]
    }
    return [list $status $output]
}

# the same on an ideal transconductor and the stand-in bias
proc ideal_bench {bench name fosc case values} {
    set cells [list [cell_file $name $case $values] [cell_file ${name}_bias ota_bias_ideal]]
    return [ota_bench $bench $name [list fosc=$fosc] $cells]
}

proc figure {found name case} {
    check {[dict exists $found $name]} "$case: no $name among the figures [dict keys $found]"
    return [dict get $found $name]
}

# a figure that should not be there, for a message
proc printed {found name} {
    if {[dict exists $found $name]} {
        return "$name = [dict get $found $name]"
    }
    return "no $name"
}

proc near_pct {value expected percent} {
    return [near $value $expected [expr {abs($expected) * $percent / 100.0}]]
}

# 2 pi fosc cint in uS, fosc in MHz and cint of 1 pF
proc gm_target_us {fosc} {
    return [expr {2 * 3.141592653589793 * $fosc}]
}

# the ideal cells give 10 uS per uA of bias
test ota_gm_known_answer {
    foreach fosc {10 20 40} {
        set case gm_ideal_f$fosc
        lassign [ideal_bench gm $case $fosc ota_ideal {@OFFSET@ 2m @RO@ 200k}] found
        set expected [gm_target_us $fosc]
        foreach name {gm_us gm_ac_us} {
            set value [figure $found $name $case]
            check {[near_pct $value $expected 0.5]} "$case: $name = $value, expected $expected within 0.5 %"
        }
        set value [figure $found ibias_ua $case]
        check {[near_pct $value [expr {$expected / 10}] 0.5]} \
            "$case: ibias_ua = $value, expected [expr {$expected / 10}] within 0.5 %"
        set value [figure $found gm_error_pct $case]
        check {abs($value) < 0.5} "$case: gm_error_pct = $value, expected below 0.5"
        set value [figure $found offset_mv $case]
        check {[near_pct $value 2 2]} "$case: offset_mv = $value, expected 2 within 2 %"
    }

    # other sign, and the edge of the +-50 mV offset sweep
    foreach {offset expected} {-2m -2 49m 49 -49m -49} {
        set case gm_ideal_offset$offset
        lassign [ideal_bench gm $case 20 ota_ideal [list @OFFSET@ $offset @RO@ 200k]] found
        set value [figure $found offset_mv $case]
        check {[near_pct $value $expected 2]} "$case: offset_mv = $value, expected $expected within 2 %"
    }
    foreach offset {51m -51m} {
        set case gm_ideal_offset$offset
        lassign [ideal_bench gm $case 20 ota_ideal [list @OFFSET@ $offset @RO@ 200k]] found
        check {![dict exists $found offset_mv]} \
            "$case: an offset outside the sweep printed [printed $found offset_mv]"
        figure $found gm_us $case
    }
}

test ota_search_without_bias_fails {
    set figures {
        gm        {gm_us gm_ac_us gm_error_pct offset_mv ibias_ua supply_ua}
        ac        {ro_kohm gain_db lag_deg fz_mhz}
        swing     {swing_low_mv swing_high_mv swing_mvpp}
        linearity {gm0_us drop_pos_pct drop_neg_pct drop_pct}
    }
    foreach {bench names} $figures {
        set case ${bench}_real_f2000
        lassign [ota_bench $bench $case fosc=2000 {build/netlist/ota.spice build/netlist/ota_bias.spice}] found output
        check {[string first "error: no bias gives gm" $output] >= 0} \
            "$case: expected 'error: no bias gives gm', got '[lindex [split [string trim $output] \n] end]'"
        foreach name $names {
            check {![dict exists $found $name]} "$case: printed [printed $found $name] with no bias found"
        }
    }

    # the ideal cells reach 1000 uS at the top of the search, 100 uA, that is 159.2 MHz
    lassign [ideal_bench gm gm_ideal_f160 160 ota_ideal {@OFFSET@ 0 @RO@ 200k}] found output
    check {[string first "error: no bias gives gm" $output] >= 0 && ![dict exists $found gm_us]} \
        "gm_ideal_f160: a gm past the top of the search was found"
    lassign [ideal_bench gm gm_ideal_f158 158 ota_ideal {@OFFSET@ 0 @RO@ 200k}] found
    set value [figure $found gm_us gm_ideal_f158]
    check {[near_pct $value [gm_target_us 158] 0.5]} "gm_ideal_f158: gm_us = $value, expected [gm_target_us 158]"
}

# a found bias and its gm, against the expected bias within 0.1 % and below a bound
proc check_search {case found expected bound} {
    set value [figure $found ibias_ua $case]
    check {[near_pct $value $expected 0.1]} "$case: ibias_ua = $value, expected $expected within 0.1 %"
    check {$value < $bound} "$case: ibias_ua = $value is not below $bound uA"
    set value [figure $found gm_us $case]
    set target [gm_target_us [figure $found fosc_mhz $case]]
    check {[near_pct $value $target 0.5]} "$case: gm_us = $value, expected $target within 0.5 %"
}

proc check_no_bias {case found output} {
    check {[string first "error: no bias gives gm" $output] >= 0} "$case: expected 'error: no bias gives gm'"
    foreach name {ibias_ua gm_us gm_ac_us gm_error_pct supply_ua offset_mv} {
        check {![dict exists $found $name]} "$case: printed [printed $found $name] with no bias found"
    }
}

# ota_peak_ideal with 20 uS per uA and a peak of 300 uS at 30 uA, 165 uS at 100 uA;
# its rising side reaches g uS at (20 - sqrt(400 - 4 g^2 / 900)) / (2 g / 900) uA
test ota_search_rising_branch {
    foreach fosc {40 47} {
        set case search_peak_f$fosc
        lassign [ideal_bench gm $case $fosc ota_peak_ideal {@SLOPE@ 20 @PEAK@ 30}] found
        set target [gm_target_us $fosc]
        set expected [expr {(20 - sqrt(400 - 4 * $target ** 2 / 900)) / (2 * $target / 900)}]
        check_search $case $found $expected 30
    }

    # the peak 0.5 % short of the target
    lassign [ideal_bench gm search_peak_f48 48 ota_peak_ideal {@SLOPE@ 20 @PEAK@ 30}] found output
    check_no_bias search_peak_f48 $found $output

    # ota_dip_ideal crosses 150.8 uS upwards at 15.08 uA and again at 35.08 uA
    lassign [ideal_bench gm search_dip_f24 24 ota_dip_ideal {}] found
    check_search search_dip_f24 $found [expr {[gm_target_us 24] / 10}] 20
}

# the ideal cells give 2 uS at the bottom of the search, 0.2 uA, that is 0.318 MHz
test ota_search_floor {
    foreach {case fosc} {search_floor_f0p3 0.3 search_floor_f0 0 search_floor_fneg20 -20} {
        lassign [ideal_bench gm $case $fosc ota_ideal {@OFFSET@ 0 @RO@ 200k}] found output
        check_no_bias $case $found $output
    }
    lassign [ideal_bench gm search_floor_f0p33 0.33 ota_ideal {@OFFSET@ 0 @RO@ 200k}] found
    check_search search_floor_f0p33 $found [expr {[gm_target_us 0.33] / 10}] 0.23
}

test ota_phase_pole_known_answer {
    foreach {pole ro} {300 200 600 50} {
        set case ac_pole_${pole}mhz
        lassign [ideal_bench ac $case 20 ota_pole_ideal [list @POLE@ ${pole}e6 @RO@ ${ro}k]] found
        set value [figure $found fz_mhz $case]
        check {[near_pct $value $pole 2]} "$case: fz_mhz = $value, expected $pole within 2 %"
        set value [figure $found ro_kohm $case]
        check {[near_pct $value $ro 2]} "$case: ro_kohm = $value, expected $ro within 2 %"
        set expected [expr {20 * log10([gm_target_us 20] * 1e-6 * $ro * 1e3)}]
        set value [figure $found gain_db $case]
        check {[near $value $expected 0.2]} "$case: gain_db = $value, expected $expected within 0.2 dB"
    }

    lassign [ideal_bench ac ac_lead 20 ota_lead_ideal {}] found output
    check {![dict exists $found fz_mhz]} "ac_lead: a leading output current printed [printed $found fz_mhz]"
    check {[string first "does not lag" $output] >= 0} "ac_lead: expected 'does not lag' in the output"
}

# the sweep runs from vcm - 0.4 V to vcm + 0.8 V; the walks read gm up to 5 mV inside its ends
test ota_swing_known_answer {
    foreach {low high} {-0.2 0.3 -0.38 0.3 -0.2 0.78} {
        set case [string map {. p} swing_window_${low}_$high]
        lassign [ideal_bench swing $case 20 ota_window_ideal [list @LOW@ $low @HIGH@ $high]] found
        set expected [dict create swing_low_mv [expr {$low * 1e3}] swing_high_mv [expr {$high * 1e3}] \
            swing_mvpp [expr {($high - $low) * 1e3}]]
        dict for {name edge} $expected {
            set value [figure $found $name $case]
            check {[near $value $edge 15]} "$case: $name = $value, expected $edge within 15 mV"
        }
    }

    foreach {low high side} {-0.2 0.82 above -0.42 0.3 below} {
        set case [string map {. p} swing_window_${low}_$high]
        lassign [ideal_bench swing $case 20 ota_window_ideal [list @LOW@ $low @HIGH@ $high]] found output
        check {[string first "not bounded $side" $output] >= 0} "$case: expected 'not bounded $side' in the output"
        foreach name {swing_low_mv swing_high_mv swing_mvpp} {
            check {![dict exists $found $name]} "$case: an unbounded swing printed [printed $found $name]"
        }
    }
}

# the slope of vt tanh(v / vt) at 100 mV is sech^2(0.1 / vt) of that at 0
proc tanh_drop_pct {vt} {
    return [expr {100 * (1 - 1 / pow(cosh(0.1 / $vt), 2))}]
}

test ota_linearity_known_answer {
    foreach {positive negative} {0.3 0.3 0.3 0.5 0.5 0.3} {
        set case [string map {. p} linearity_tanh_${positive}_$negative]
        lassign [ideal_bench linearity $case 20 ota_tanh_ideal \
            [list @VT_POSITIVE@ $positive @VT_NEGATIVE@ $negative]] found
        set drop_pos [figure $found drop_pos_pct $case]
        set drop_neg [figure $found drop_neg_pct $case]
        set expected [tanh_drop_pct $positive]
        check {[near $drop_pos $expected 0.5]} "$case: drop_pos_pct = $drop_pos, expected $expected within 0.5"
        set expected [tanh_drop_pct $negative]
        check {[near $drop_neg $expected 0.5]} "$case: drop_neg_pct = $drop_neg, expected $expected within 0.5"
        if {$positive < $negative} {
            check {$drop_pos > $drop_neg + 1} "$case: drop_pos_pct $drop_pos is not above drop_neg_pct $drop_neg"
        } elseif {$positive > $negative} {
            check {$drop_neg > $drop_pos + 1} "$case: drop_neg_pct $drop_neg is not above drop_pos_pct $drop_pos"
        }
        set value [figure $found drop_pct $case]
        check {[near $value [expr {max($drop_pos, $drop_neg)}] 1e-6]} \
            "$case: drop_pct = $value, expected the larger of $drop_pos and $drop_neg"
    }
}

# ibias_ua tail_ua gm_us g0_us fosc_mhz fz_mhz cin_ff cout_ff of each row
proc char_rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^row (.*)$} $line -> values]} {
            lappend rows $values
        }
    }
    return $rows
}

test ota_char_known_answer {
    set cells [list [cell_file char_pole_300mhz ota_pole_ideal {@POLE@ 300e6 @RO@ 200k}] \
        [cell_file char_pole_300mhz_bias ota_bias_ideal]]
    set output [lindex [ota_bench char char_pole_300mhz {} $cells] 1]
    set rows [char_rows $output]
    check {[llength $rows] == 11} "char_pole_300mhz: [llength $rows] rows, expected 11"
    foreach row $rows {
        lassign $row ibias tail gm g0 fosc fz cin cout
        set expected [list $tail [expr {4 * $ibias}] $gm [expr {10 * $ibias}] $g0 5 \
            $fosc [expr {10 * $ibias / (2 * 3.141592653589793)}] $fz 300]
        foreach {value want} $expected {
            check {[near_pct $value $want 2]} "char_pole_300mhz: row '$row' has $value, expected $want"
        }
        check {abs($cin) < 1 && abs($cout) < 1} "char_pole_300mhz: row '$row' has capacitance on ideal ports"
    }
}

test ota_char_lead_prints_no_pole {
    set cells [list [cell_file char_lead ota_lead_ideal] [cell_file char_lead_bias ota_bias_ideal]]
    set output [lindex [ota_bench char char_lead {} $cells] 1]
    set rows [char_rows $output]
    foreach row $rows {
        lassign $row ibias tail gm g0 fosc fz cin cout
        check {$fz > 0} "char_lead: a leading output current gave fz_mhz = $fz in row '$row'"
    }
    check {[llength $rows] == 0} "char_lead: a leading output current printed rows '$rows'"
    check {[regexp {error: at ibias \S+ A the output current does not lag} $output]} \
        "char_lead: no error for the leading output current"
}

# sizing/char.tcl copied into a staged tree whose bench/run.tcl prints a given text
proc stage_char {tree text} {
    file delete -force $tree
    file mkdir $tree/sizing $tree/signoff $tree/bench $tree/build/netlist
    file copy sizing/char.tcl $tree/sizing/char.tcl
    file copy sizing/corners.tcl $tree/sizing/corners.tcl
    file copy signoff/corners.toml $tree/signoff/corners.toml
    file copy tests/cases/char_bench_standin.tcl $tree/bench/run.tcl
    foreach cell {ota ota_bias} {
        spit $tree/build/netlist/$cell.spice ""
    }
    if {$text ne ""} {
        spit $tree/bench/bench_output.txt $text
    }
}

test ota_char_table_reads {
    set tree [file join $::work char_tree]
    set table [file join $::work ota_char.tbl]
    set corners [llength [regexp -all -inline -line {^name\s*=} [slurp signoff/corners.toml]]]

    stage_char $tree "columns: ibias_ua gm_us\nrow 1 25.867\nrow 2 44.247\n"
    lassign [run tclsh $tree/sizing/char.tcl $table] status output
    check {$status == 0} "two good rows: char.tcl failed: $output"
    set lines [split [string trim [slurp $table]] \n]
    check {[lindex $lines 1] eq "corner ibias_ua gm_us"} "two good rows: header '[lindex $lines 1]'"
    check {[llength $lines] == 2 + 2 * $corners} "two good rows: [llength $lines] lines for $corners corners"
    check {[lindex $lines 2] eq "tt       1 25.867"} "two good rows: first row '[lindex $lines 2]'"
    file delete $table

    foreach {case text message} {
        short_row     "columns: ibias_ua gm_us\nrow 1\n"           {does not fit the columns}
        long_row      "columns: ibias_ua gm_us\nrow 1 2 3\n"       {does not fit the columns}
        row_first     "row 1 2\ncolumns: ibias_ua gm_us\n"         {does not fit the columns}
        not_a_number  "columns: ibias_ua gm_us\nrow 1 25.8x\n"     {is not a number}
        error_line    "columns: ibias_ua gm_us\nrow 1 2\nerror: no bias gives gm = 1 S\n" {error: no bias}
        no_row        "columns: ibias_ua gm_us\n"                  {printed no row}
        bench_failed  ""                                           {failed}
    } {
        stage_char $tree $text
        lassign [run tclsh $tree/sizing/char.tcl $table] status output
        check {$status != 0} "$case: char.tcl wrote a table"
        check {[string first $message $output] >= 0} "$case: expected '$message', got '$output'"
        check {![file exists $table] && ![file exists $table.part]} "$case: a table was written"
    }

    stage_char $tree "columns: ibias_ua gm_us\nrow 1 2\n"
    file delete $tree/build/netlist/ota_bias.spice
    lassign [run tclsh $tree/sizing/char.tcl $table] status output
    check {$status != 0} "missing netlist: char.tcl wrote a table"
    check {[string first "build/netlist/ota_bias.spice is missing" $output] >= 0} \
        "missing netlist: expected 'build/netlist/ota_bias.spice is missing', got '$output'"
    check {![file exists $table] && ![file exists $table.part]} "missing netlist: a table was written"
}

proc sizing_refused {case arguments out message} {
    lassign [run tclsh sizing/size.tcl {*}$arguments] status output
    check {$status != 0} "$case: size.tcl exited 0"
    check {[string first $message $output] >= 0} "$case: expected '$message', got '$output'"
    check {![file exists $out] && ![file exists $out.part]} "$case: a parameter file was written"
}

# the tail budget is (300 uA / 1.32 - 60 uA) / 4 = 41.818 uA, reached between 28 and 28.1 MHz
test sizing_stops_on_unreachable_target {
    set out [file join $::work params.tcl]
    sizing_refused fosc_40 [list sizing/devices.tbl $out fosc_mhz=40] $out \
        {over the 36.818 uA that the active current allows}
    sizing_refused fosc_24.73 [list sizing/devices.tbl $out fosc_mhz=24.73] $out \
        {needs a tail of 36.821 uA, over the 36.818 uA that the active current allows}

    set inside [file join $::work params_24.72.tcl]
    lassign [run tclsh sizing/size.tcl sizing/devices.tbl $inside fosc_mhz=24.72] status output
    check {$status == 0 && [file exists $inside]} "fosc_24.72: size.tcl wrote no file ($output)"

    set current [file join $::work params_20.tcl]
    lassign [run tclsh sizing/size.tcl sizing/devices.tbl $current fosc_mhz=20] status output
    check {$status == 0} "fosc_20: size.tcl failed: $output"
    check {[slurp $current] eq [slurp sizing/params.tcl]} \
        "fosc_20: sizing/params.tcl differs from what size.tcl writes now (diff $current sizing/params.tcl)"

    set out [file join $::work params_missing.tcl]
    sizing_refused missing_table [list tests/cases/no_such_devices.tbl $out] $out {no device table}
    set out [file join $::work params_garbled.tcl]
    sizing_refused garbled_table [list tests/cases/garbled_devices.tbl $out] $out \
        {cannot read 'tt       gmid_pfet_l0p35_i10n_per_um'}
}

# size.tcl on the device table with stand-in transconductor and limiter tables
proc excess_run {case char limiter} {
    set out [file join $::work params_$case.tcl]
    lassign [run tclsh sizing/size.tcl sizing/devices.tbl $out epsilon=0.08 char=$char limiter=$limiter] status output
    return [list $status $output $out]
}

# ibias, 2 Omega/omega_z, G0s/gm, G_L0/gm and epsilon of each corner and point printed
proc excess_rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+(bottom|20mhz|top)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> corner point ibias phase loss limiter epsilon]} {
            dict set rows $corner $point [list $ibias $phase $loss $limiter $epsilon]
        }
    }
    return $rows
}

proc excess_least {case output} {
    check {[regexp -line {^least epsilon (\S+) at (\S+) (\S+) } $output -> epsilon corner point]} \
        "$case: no least epsilon in '$output'"
    return [list $epsilon $corner $point]
}

# tt 20 MHz point of tests/cases/excess_char.tbl and excess_limiter.tbl, worked out: 8 uA
# is the log midpoint of the 4 and 16 uA rows, so each column is the mean of the two
#   gm = (100 + 151.3274) / 2 = 125.6637 uS, 2 pi 20 MHz x 1 pF
#   2 Omega/omega_z = 2 x 20 MHz / ((200 + 300) / 2 MHz) = 0.16
#   G0/gm = (3.0265 + 7.0265) / 2 / 125.6637 = 0.04
#   G_L0/gm = (4.0265 + 6.0265) / 2 / 125.6637 = 0.04
#   with a unit of 0.05, gm4 is two units (the fewest that reach 0.1) and gm3 three,
#   so the nodes carry 2 + 5 x 0.05 = 2.25 output conductances, 0.09 of gm
#   r3 - r4 = 0.08 - 0.16 + 0.09 + 0.04 = 0.05, the unit assumed, so r4 = 0.1,
#   r3 = 0.15, gm3 = 18.85 uS, gm4 = 12.57 uS and epsilon = 0.08
# without G_L0 r3 - r4 would be 0.01 (refused as a unit under 0.02)
# sweep: fosc 10 MHz at 4^((10 - 6.3662) / 9.5493) = 1.6945 uA, 0.8 x that is 1.3556,
# so 1.3 uA; 40 MHz at 16 x 4^((40 - 24.0845) / 39.5775) = 27.94 uA, 1.1 x that is
# 30.73, so 31.0 uA
test sizing_excess_known_answer {
    lassign [excess_run known tests/cases/excess_char.tbl tests/cases/excess_limiter.tbl] status output out
    check {$status == 0} "known: size.tcl failed: $output"
    set found [figures $output]
    foreach {name expected} {r3 0.15 r4 0.1} {
        set value [figure $found $name known]
        check {[near_pct $value $expected 1]} "known: printed $name = $value, expected $expected"
    }
    set rows [excess_rows $output]
    check {[dict exists $rows tt 20mhz]} "known: no tt 20mhz row in '$output'"
    lassign [dict get $rows tt 20mhz] ibias phase loss limiter epsilon
    foreach {name value expected} [list ibias_ua $ibias 8.0 2Omega/wz $phase 0.16 G0s/gm $loss 0.09 \
            GL0/gm $limiter 0.04 epsilon $epsilon 0.08] {
        check {[near_pct $value $expected 1]} "known: tt 20mhz $name = $value, expected $expected"
    }
    set params [sizing_params $out qosc]
    check {[dict exists $params knee_fraction]} "known: $out has no qosc knee_fraction"
    set knee_ua [expr {[dict get $params knee_fraction] * 8.0}]
    foreach {name expected} [list epsilon_target 0.08 unit 0.05 units3 3 units4 2 r3 0.15 r4 0.1 gm3_us 18.85 \
            gm4_us 12.57 ibias20_ua 8.0 ibias_low_ua 1.3 ibias_high_ua 31.0 knee_ua $knee_ua] {
        check {[dict exists $params $name]} "known: $out has no qosc $name"
        set value [dict get $params $name]
        check {[near_pct $value $expected 1]} "known: $out has $name $value, expected $expected"
    }
}

# excess_limiter_ss_hot.tbl adds 0.010 gm to gl0 at ss_hot and 0.005 gm at ff_cold,
# which takes as much off epsilon at every point: least 0.0700 at ss_hot 20mhz, ahead
# of ff_cold's 0.0750. excess_limiter_ff_cold.tbl adds 0.005 gm at ss_hot, and at
# ff_cold 0.03 gm on the 1 uA row and 0.025 gm on the 4 uA row, so the ff_cold bottom
# (1.3 uA, 0.0962 at tt) falls by (1.2 + 0.1893 x 1.3) / 51.36 to 0.0681 and its
# 20 MHz point by 0.025 x 100 / 2 / 125.66 to 0.0701, behind ss_hot's 0.0750
test sizing_excess_least_in_either_order {
    foreach {case least corner point} {
        ss_hot 0.0700 ss_hot 20mhz
        ff_cold 0.0681 ff_cold bottom
    } {
        lassign [excess_run least_$case tests/cases/excess_char.tbl tests/cases/excess_limiter_$case.tbl] \
            status output out
        check {$status == 0} "$case: size.tcl failed: $output"
        lassign [excess_least $case $output] printed_epsilon printed_corner printed_point
        check {$printed_corner eq $corner && $printed_point eq $point} \
            "$case: least printed at $printed_corner $printed_point, expected $corner $point"
        check {[near_pct $printed_epsilon $least 1]} "$case: least printed $printed_epsilon, expected $least"
        set params [sizing_params $out qosc]
        foreach name {epsilon_least epsilon_least_corner epsilon_least_point} {
            check {[dict exists $params $name]} "$case: $out has no qosc $name"
        }
        check {[near_pct [dict get $params epsilon_least] $least 1]} \
            "$case: $out has epsilon_least [dict get $params epsilon_least], expected $least"
        check {[dict get $params epsilon_least_corner] eq $corner && [dict get $params epsilon_least_point] eq $point} \
            "$case: $out names [dict get $params epsilon_least_corner] [dict get $params epsilon_least_point], expected $corner $point"
    }
}

test sizing_excess_refuses_bad_tables {
    set char tests/cases/excess_char.tbl
    set limiter tests/cases/excess_limiter.tbl
    set text [slurp $limiter]
    regsub -all -line {^ff_hot .*\n} [slurp $char] "" no_ff_hot
    spit [file join $::work excess_no_ff_hot.tbl] $no_ff_hot
    spit [file join $::work excess_no_gl0.tbl] [string map {gl0_us gl_us} $text]
    spit [file join $::work excess_twice.tbl] "$text[lindex [regexp -inline -line {^tt .*$} $text] 0]\n"
    regsub -line {^ss_cold +64 } $text "ss_cold  32 " other_grid
    spit [file join $::work excess_other_grid.tbl] $other_grid

    foreach {case tables message} [list \
        missing_char [list tests/cases/no_such_char.tbl $limiter] \
            {tests/cases/no_such_char.tbl: no transconductor characterisation table} \
        garbled_char [list tests/cases/excess_char_garbled.tbl $limiter] \
            {tests/cases/excess_char_garbled.tbl: g0_us '3.51x27' in 'tt       16 64 151.327412 3.51x27} \
        missing_limiter [list $char tests/cases/no_such_limiter.tbl] \
            {tests/cases/no_such_limiter.tbl: no limiter rest-conductance table} \
        missing_corner [list $::work/excess_no_ff_hot.tbl $limiter] {excess_no_ff_hot.tbl: no rows of corner ff_hot} \
        missing_column [list $char $::work/excess_no_gl0.tbl] {excess_no_gl0.tbl: no column gl0_us} \
        duplicate_row [list $char $::work/excess_twice.tbl] {excess_twice.tbl: two rows of tt at 1.0 uA} \
        other_grid [list $char $::work/excess_other_grid.tbl] {the ibias grid of ss_cold differs} \
    ] {
        set out [file join $::work params_$case.tcl]
        lassign $tables char_table limiter_table
        sizing_refused $case [list sizing/devices.tbl $out char=$char_table limiter=$limiter_table] $out $message
    }
}

# excess_limiter_0p064.tbl and 0p066.tbl add 0.016 and 0.014 gm to gl0 at ss_hot, so
# its 20 MHz point falls from the tt 0.080 to 0.064 and to 0.066
test sizing_excess_floor {
    set char tests/cases/excess_char.tbl
    set out [file join $::work params_0p064.tcl]
    sizing_refused least_0p064 [list sizing/devices.tbl $out epsilon=0.08 char=$char limiter=tests/cases/excess_limiter_0p064.tbl] \
        $out {net excess 0.0640 at ss_hot 20mhz (ibias 8.000 uA) is under the least allowed, 0.065}

    lassign [excess_run 0p066 $char tests/cases/excess_limiter_0p066.tbl] status output out
    check {$status == 0 && [file exists $out]} "least_0p066: size.tcl wrote no file: $output"
    lassign [excess_least least_0p066 $output] epsilon corner point
    check {$corner eq "ss_hot" && $point eq "20mhz" && [near_pct $epsilon 0.066 1]} \
        "least_0p066: least printed $epsilon at $corner $point, expected 0.066 at ss_hot 20mhz"
    set params [sizing_params $out qosc]
    foreach {name expected} {r3 0.15 r4 0.1 gm3_us 18.85 gm4_us 12.57 epsilon_least 0.066} {
        check {[dict exists $params $name]} "least_0p066: $out has no qosc $name"
        set value [dict get $params $name]
        check {[near_pct $value $expected 1]} "least_0p066: $out has $name $value, expected $expected"
    }
}

# the sizing role of each device, as drawn in design/ota.sch and design/ota_bias.sch
set device_roles {
    ota {
        XT1 tail XT2 tail XA1 wide XA2 narrow XB1 narrow XB2 wide XM1 mirror XM2 mirror
        XQ1 pcas XQ2 pcas XC1 ncas XC2 ncas XS1 sink XS2 sink
    }
    ota_bias {
        XNI bin XNP bin XPD bp XPN bp XBN bn XPC bpc XCN bcn XCM bcm XCR bcr XCP bcp XNC bnc
    }
}

# the variables of a namespace of a parameter file, read in a safe interpreter
proc sizing_params {path {space ota}} {
    set child [interp create -safe]
    $child eval [slurp $path]
    set params {}
    foreach name [$child eval [list info vars ${space}::*]] {
        dict set params [namespace tail $name] [$child eval [list set $name]]
    }
    interp delete $child
    return $params
}

# devices of a netlist whose W, L or nf differ from the parameters, or that have no role
proc size_problems {cell text params} {
    set problems {}
    set roles [dict get $::device_roles $cell]
    set seen {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {![regexp {^(X\S+) } $line -> device]} {
            continue
        }
        lappend seen $device
        if {![dict exists $roles $device]} {
            lappend problems "$cell: $device has no sizing role"
            continue
        }
        set role [dict get $roles $device]
        foreach {attribute suffix} {W w L l nf nf} {
            set want [dict get $params ${role}_$suffix]
            if {![regexp " $attribute=(\\S+)" $line -> have]} {
                lappend problems "$cell: $device has no $attribute"
            } elseif {![string is double -strict $have] || $have != $want} {
                lappend problems "$cell: $device has $attribute=$have, ${role}_$suffix is $want"
            }
        }
    }
    foreach device [dict keys $roles] {
        if {$device ni $seen} {
            lappend problems "$cell: $device is missing"
        }
    }
    return $problems
}

test ota_netlists_follow_params {
    set params [sizing_params sizing/params.tcl]
    set used {}
    foreach cell {ota ota_bias} {
        set problems [size_problems $cell [slurp build/netlist/$cell.spice] $params]
        check {[llength $problems] == 0} [join $problems "; "]
        lappend used {*}[dict values [dict get $::device_roles $cell]]
    }
    foreach name [dict keys $params *_w] {
        set role [string range $name 0 end-2]
        check {$role in $used} "sizing/params.tcl sizes $role, which no device uses"
    }

    # a width one grid step off, and a device left out
    set text [slurp build/netlist/ota.spice]
    check {[regexp -line {^(XA2 .* W=)([0-9.]+)} $text -> head width]} "no XA2 with a W in build/netlist/ota.spice"
    set wider [format %.3f [expr {$width + 0.005}]]
    regsub -line {^XA2 .* W=[0-9.]+} $text $head$wider typed
    check {[llength [size_problems ota $typed $params]] > 0} "XA2 with W=$wider matched the parameters"
    regsub -line {^XS2 .*\n\+.*\n} $text "" fewer
    check {$fewer ne $text} "no XS2 in build/netlist/ota.spice"
    check {[llength [size_problems ota $fewer $params]] > 0} "a netlist without XS2 matched"
}

# benches of the blocks around the transconductors, on stand-in cells

# every value printed under a name, in order
proc figure_values {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# a bench of bench/qosc at tt on the stand-ins, each case in its own folder
proc qosc_bench {bench name cells {deck_map {}}} {
    return [bench_case bench/qosc/$bench.sp $name {} $cells $deck_map]
}

proc stand_ins {name values} {
    set values [dict merge {@REPLICA@ {} @REPLICA_HI@ 0 @REPLICA_LO@ 0} $values]
    return [list [cell_file ${name}_bias bias_ideal] [cell_file ${name}_ota ota_ideal {@OFFSET@ 0 @RO@ 1g}] \
        [cell_file ${name}_vcm vcm_ideal $values] [cell_file ${name}_limiter limiter_ideal $values]]
}

proc sweep_param {name} {
    if {![regexp "\\.param $name = (\[-+0-9.eE\]+)" [slurp sizing/params.spice] -> value]} {
        fail "sizing/params.spice has no $name"
    }
    return $value
}

# at tt the taps are 0.447368 V and 0.115789 V either side; the stand-in's knees
# sit 30 mV x ln(knee current / 1 uA) beyond the taps, its references 0.30 V inside
test limiter_bench_known_answer {
    lassign [qosc_bench limiter limiter_known [stand_ins limiter_known {@TAU@ 0.1n @MOVE_L@ 12m @MOVE_H@ 7m}]] \
        status output
    check {$status == 0} "limiter.sp failed: [lindex [split $output \n] end]"
    set fraction [sweep_param knee_fraction]
    set currents [list [expr {[sweep_param ibias_low_ua] * 1e-6}] [expr {20 * 2 * 3.141592653589793 * 1e-6 / 10}] \
        [expr {[sweep_param ibias_high_ua] * 1e-6}]]
    set e_mv [expr {1200 * 0.11 / 1.14}]
    foreach {name expected} [list vref_l_margin_mv [expr {(1.2 * 0.535 / 1.14 - 0.30 - 0.08) * 1000}] \
            vref_h_margin_mv [expr {(1.2 - 0.1 - 1.2 * 0.315 / 1.14 - 0.30) * 1000}] \
            gl0_us [expr {2 * exp(-$e_mv / 30.0) / 0.03}]] {
        set values [figure_values $output $name]
        check {[llength $values] == 3} "$name printed [llength $values] times, not at three points"
        foreach value $values {
            check {[near_pct $value $expected 1]} "$name = $value, expected $expected"
        }
    }
    foreach name {knee_hi_mv knee_lo_mv} {
        set values [figure_values $output $name]
        check {[llength $values] == 3} "$name printed [llength $values] times, not at three points"
        foreach value $values current $currents {
            set expected [expr {$e_mv + 30 * log($fraction * $current / 1e-6)}]
            check {[near $value $expected 0.5]} "$name = $value mV at ibias $current, expected $expected"
        }
    }
    set found [figures $output]
    foreach {name expected} {vref_l_move_mv 12 vref_h_move_mv 7 knee_move_mv 12} {
        set value [figure $found $name known]
        check {[near_pct $value $expected 2]} "$name = $value, expected $expected"
    }
}

test limiter_bench_move_in_either_order {
    lassign [qosc_bench limiter limiter_order [stand_ins limiter_order {@TAU@ 0.1n @MOVE_L@ 7m @MOVE_H@ 12m}]] \
        status output
    check {$status == 0} "limiter.sp failed: [lindex [split $output \n] end]"
    set found [figures $output]
    foreach {name expected} {vref_l_move_mv 7 vref_h_move_mv 12 knee_move_mv 12} {
        set value [figure $found $name order]
        check {[near_pct $value $expected 2]} "$name = $value, expected $expected"
    }
}

# wake through tau from 0.9 V to 0.2632 V (vref_l) and from 1.2 V to 0.6316 V
# (vref_h) at en's half-way point, 20.5 ns: tau ln(swing / 10 mV) + 0.5 ns
test limiter_bench_wake_known_answer {
    foreach tau {10 23.9 24.1} {
        lassign [qosc_bench limiter limiter_wake_$tau [stand_ins limiter_wake_$tau [list @TAU@ ${tau}n @MOVE_L@ 0 @MOVE_H@ 0]]] \
            status output
        check {$status == 0} "tau $tau ns: limiter.sp failed: [lindex [split $output \n] end]"
        set found [figures $output]
        foreach {name swing} [list vref_l_wake_ns [expr {0.9 - 1.2 * 0.535 / 1.14 + 0.30}] \
                vref_h_wake_ns [expr {1.2 - 1.2 * 0.315 / 1.14 - 0.30}]] {
            set expected [expr {$tau * log($swing / 0.01) + 0.5}]
            set value [figure $found $name wake_$tau]
            check {[near $value $expected 1]} "tau $tau ns: $name = $value, expected $expected"
        }
    }
}

# the stand-in's diode knees lie as far beyond their references on either side, so
# their centre is that of the references, and replicas placed 10 mV further out on
# one side put the replicas' centre 5 mV that way
test knees_diode_centre_both_orders {
    foreach {case values expected} {
        upper {@REPLICA_HI@ 0.01} -5
        lower {@REPLICA_LO@ 0.01} 5
        both {@REPLICA_HI@ 0.004 @REPLICA_LO@ 0.004} 0
    } {
        set name knees_$case
        lassign [qosc_bench knees $name [stand_ins $name [concat {@TAU@ 0.1n @MOVE_L@ 0 @MOVE_H@ 0} $values]]] \
            status output
        check {$status == 0} "$case: knees.sp failed: [lindex [split $output \n] end]"
        foreach name {diode_centre_signed_mv diode_centre_mv knee_hi_mv replica_hi_mv} {
            check {[llength [figure_values $output $name]] == 3} "$case: $name printed [llength [figure_values $output $name]] times"
        }
        foreach signed [figure_values $output diode_centre_signed_mv] value [figure_values $output diode_centre_mv] {
            check {[near $signed $expected 0.02]} "$case: diode_centre_signed_mv = $signed, expected $expected"
            check {[near $value [expr {abs($expected)}] 0.02]} "$case: diode_centre_mv = $value, expected [expr {abs($expected)}]"
        }
    }
}

# a limiter without replica nodes prints its knees and says why it prints no centre
test knees_without_replicas {
    lassign [qosc_bench knees knees_no_replica [stand_ins knees_no_replica {@TAU@ 0.1n @MOVE_L@ 0 @MOVE_H@ 0 @REPLICA@ *}]] \
        status output
    check {[llength [figure_values $output knee_hi_mv]] == 3} "knee_hi_mv printed [llength [figure_values $output knee_hi_mv]] times"
    foreach name {diode_centre_signed_mv diode_centre_mv replica_hi_mv replica_lo_mv} {
        check {[llength [figure_values $output $name]] == 0} "a limiter without replicas printed $name"
    }
    check {[regexp -line {^knees: no replica nodes xlim.a and xlim.s in the limiter, no replica or diode centre figure$} $output]} \
        "no word on the missing replicas"
}

# a knee fraction of 1e5 asks for a knee current of about 0.7 A, which the stand-in
# diodes, capped at 22 mA, never carry: no knee, no centre, and a reason for each
test knees_not_reached {
    set params [file join $::work params_knee_unreached.spice]
    spit $params [regsub -line {^\.param knee_fraction = .*$} [slurp sizing/params.spice] {.param knee_fraction = 1e5}]
    check {[regexp -line {^\.param knee_fraction = 1e5$} [slurp $params]]} "$params has no knee_fraction of 1e5"
    lassign [qosc_bench knees knees_unreached [stand_ins knees_unreached {@TAU@ 0.1n @MOVE_L@ 0 @MOVE_H@ 0}] \
        [list {$ROOT/sizing/params.spice} $params]] status output
    set found [figures $output]
    check {[dict size $found] == 0} "knees.sp with knees out of reach printed [dict keys $found]"
    foreach pattern {
        {^knees: the upper knee was not found in its sweep, no knee_hi_mv figure$}
        {^knees: the lower knee was not found in its sweep, no knee_lo_mv figure$}
        {^knees: no diode centre figure without both knees$}
    } {
        set count [regexp -all -line $pattern $output]
        check {$count == 3} "'$pattern' said $count times, not once at each of the three points"
    }
}

# the schematic limiter at tt with 5 mV of delvto on D1 alone, then on D2 alone: the
# upper knee rises by about 5 mV and the diodes' centre by about 2.5 mV; D2's source
# is out_i, so its body effect lets the lower knee fall by less, 4.1 to 4.2 mV at tt,
# and the centre falls by half of that; the replicas do not move
test knees_diode_centre_delvto {
    set cells [lmap cell {bias ota vcm limiter} {file join build netlist $cell.spice}]
    set channels {}
    foreach {case device} {none {} d1 xd1 d2 xd2} {
        set deck [file join $::work knees_delvto_$case.sp]
        set text [slurp bench/qosc/knees.sp]
        if {$device ne ""} {
            set alter "alter @m.xlim.$device.msky130_fd_pr__nfet_01v8_lvt\[delvto\] = 0.005"
            set text [string map [list "\nset point = 0\n" "\n$alter\nset point = 0\n"] $text]
        }
        spit $deck $text
        lappend channels $case [open "|tclsh bench/run.tcl $deck tt $cells 2>@1"]
    }
    foreach {case channel} $channels {
        set output [read $channel]
        set status [catch {close $channel} message]
        spit [file join $::work knees_delvto_$case.out] $output
        check {!$status} "$case: knees.sp failed: $message"
        foreach name {knee_hi_mv knee_lo_mv replica_hi_mv replica_lo_mv diode_centre_signed_mv} {
            set values($case,$name) [figure_values $output $name]
            check {[llength $values($case,$name)] == 3} "$case: $name printed [llength $values($case,$name)] times"
        }
    }
    foreach {case knee low high sign} {d1 knee_hi_mv 4.7 5.3 1 d2 knee_lo_mv 3.5 5.3 -1} {
        foreach point {0 1 2} {
            set moved [expr {[lindex $values($case,$knee) $point] - [lindex $values(none,$knee) $point]}]
            check {$moved >= $low && $moved <= $high} "$case, point $point: $knee moved $moved mV, expected $low to $high"
            set centre [expr {[lindex $values($case,diode_centre_signed_mv) $point] - [lindex $values(none,diode_centre_signed_mv) $point]}]
            set expected [expr {$sign * $moved / 2}]
            check {[near $centre $expected 0.1]} "$case, point $point: the diodes' centre moved $centre mV, expected $expected"
            if {$case eq "d1"} {
                check {[near $centre 2.5 0.15]} "d1, point $point: the diodes' centre moved $centre mV, expected about 2.5"
            }
            set replica [expr {([lindex $values($case,replica_hi_mv) $point] - [lindex $values($case,replica_lo_mv) $point]
                - [lindex $values(none,replica_hi_mv) $point] + [lindex $values(none,replica_lo_mv) $point]) / 2}]
            check {abs($replica) < 0.2} "$case, point $point: the replicas' centre moved $replica mV"
        }
    }
}

test limiter_bench_refuses_missing_sweep {
    lassign [qosc_bench limiter limiter_no_sweep [stand_ins limiter_no_sweep {@TAU@ 0.1n @MOVE_L@ 0 @MOVE_H@ 0}] \
        [list sizing/params.spice sizing/no_such_params.spice]] status output
    set found [figures $output]
    check {$status != 0 || [dict size $found] == 0} "limiter.sp without its sweep printed [dict keys $found]"
}

# gm halves outside 0.3125 to 0.5025 V of common mode, so the last 5 mV points
# inside are 0.315 and 0.500 V; the transconductor's bench and the oscillator's
# window bench share the sweep
test cm_window_known_answer {
    set values {@LOW@ 0.3125 @HIGH@ 0.5025}
    lassign [ideal_bench vcm_window cm_window_ota 20 ota_cm_ideal $values] found
    foreach {name expected} {vcm_high_mv 500 vcm_low_mv 315} {
        set value [figure $found $name cm_window_ota]
        check {[near $value $expected 0.01]} "vcm_window.sp: $name = $value, expected $expected"
    }
    lassign [qosc_bench window cm_window_qosc [list [cell_file cm_window_qosc_bias bias_ideal] \
        [cell_file cm_window_qosc_ota ota_cm_ideal $values]]] status output
    check {$status == 0} "window.sp failed: [lindex [split $output \n] end]"
    set found [figures $output]
    foreach {name expected} {vcm_high_mv 500 vcm_low_mv 315} {
        set value [figure $found $name cm_window_qosc]
        check {[near $value $expected 0.01]} "window.sp: $name = $value, expected $expected"
    }
}

# the stand-in VCM starts at vdd and settles through tau to 0.447368 V at tt,
# switching at en's half-way point, so settle_ns = tau ln(0.752632 / 5 mV)
test vcm_bench_known_answer {
    foreach tau {10 19.86 20.06} {
        set name vcm_known_$tau
        lassign [qosc_bench vcm $name [list [cell_file ${name}_bias bias_ideal] \
            [cell_file ${name}_ota ota_ideal {@OFFSET@ 0 @RO@ 1g}] [cell_file ${name}_vcm vcm_ideal [list @TAU@ ${tau}n]] \
            [cell_file ${name}_limiter limiter_ideal {@TAU@ 0.1n @MOVE_L@ 0 @MOVE_H@ 0 @REPLICA@ {} @REPLICA_HI@ 0 @REPLICA_LO@ 0}]]] \
            status output
        check {$status == 0} "tau $tau ns: vcm.sp failed: [lindex [split $output \n] end]"
        set found [figures $output]
        set expected [expr {$tau * log((1.2 - 1.2 * 0.425 / 1.14) / 0.005)}]
        foreach {figure_name value} [list vcm_v [expr {1.2 * 0.425 / 1.14}] e_mv [expr {1200 * 0.11 / 1.14}] \
                settle_ns $expected] {
            set printed [figure $found $figure_name $name]
            check {[near $printed $value [expr {max(abs($value) * 0.002, 0.3)}]]} \
                "tau $tau ns: $figure_name = $printed, expected $value"
        }
    }
}

# the table's G_L0 is a dc slope; an ac run at 1 kHz on the same cells must agree
test limiter_table_second_method {
    set table {}
    foreach line [split [slurp sizing/limiter.tbl] \n] {
        if {[regexp {^tt\s+8\s+([0-9.eE+-]+)$} $line -> value]} {
            set table $value
        }
    }
    check {$table ne ""} "sizing/limiter.tbl has no tt row at 8 uA"
    lassign [run tclsh bench/run.tcl tests/cases/limiter_gl0_ac.sp tt build/netlist/bias.spice \
        build/netlist/ota.spice build/netlist/vcm.spice build/netlist/limiter.spice] status output
    check {$status == 0} "limiter_gl0_ac.sp failed: [lindex [split $output \n] end]"
    set ac [figure [figures $output] gl0_ac_us second_method]
    check {[near_pct $ac $table 5]} "G_L0 at tt, 8 uA: $ac uS from the ac run against $table uS in sizing/limiter.tbl"
}

test excess_table_refuses_missing_tables {
    set tree [file join $::work excess_table_tree]
    file delete -force $tree
    file mkdir $tree/sizing $tree/checks $tree/signoff
    foreach path {sizing/size.tcl sizing/blocks.tcl sizing/excess.tcl sizing/corners.tcl sizing/devices.tbl \
            sizing/ota_char.tbl checks/excess_table.tcl checks/list_table.tcl signoff/corners.toml} {
        file copy $path $tree/$path
    }
    set out [file join $::work excess_table.rst]
    file delete -force $out
    set here [pwd]
    cd $tree
    lassign [run tclsh checks/excess_table.tcl $out] status output
    cd $here
    check {$status != 0 && ![file exists $out]} "excess_table.tcl without sizing/limiter.tbl wrote $out: $output"
    check {[string first "limiter.tbl" $output] >= 0} "excess_table.tcl failed for another reason: $output"

    lassign [run tclsh checks/excess_table.tcl $out] status output
    check {$status == 0 && [file exists $out]} "excess_table.tcl failed on the committed tables: $output"
    set text [slurp $out]
    check {[regexp {\* - ss_cold\n     - bottom} $text] && [string match "*generated by*" $text]} \
        "excess_table.tcl wrote no ss_cold bottom row or no generated-by line"
}

test sleep_blocks_adds_up {
    lassign [run tclsh bench/run.tcl bench/qosc/sleep_blocks.sp ff_hot build/netlist/bias.spice \
        build/netlist/vcm.spice build/netlist/limiter.spice] status output
    check {$status == 0} "sleep_blocks.sp at ff_hot failed: $output"
    set found [figures $output]
    foreach name {sleep_bias_na sleep_vcm_na sleep_limiter_na sleep_blocks_na} {
        set $name [figure $found $name sleep]
        check {[set $name] > 0} "$name = [set $name] nA, not a positive current"
    }
    set sum [expr {$sleep_bias_na + $sleep_vcm_na + $sleep_limiter_na}]
    check {[near_pct $sleep_blocks_na $sum 20]} "together $sleep_blocks_na nA against $sum nA for the three alone"
}

# transconductor in sleep and the figure tables

test ota_sleep_under_budget {
    lassign [run tclsh bench/run.tcl bench/ota/sleep.sp ff_hot build/netlist/ota.spice] status output
    check {$status == 0} "sleep.sp at ff_hot failed: $output"
    set found [figures $output]
    check {[dict exists $found sleep_out_high_na] && [dict exists $found sleep_out_low_na]} \
        "sleep.sp printed [dict keys $found]"
    set high [dict get $found sleep_out_high_na]
    set low [dict get $found sleep_out_low_na]
    check {$high > 0 && $high < 5} "sleep with the output at vdd is $high nA at ff_hot, limit 5 nA"
    check {$low > 10 * $high} "output at vss ($low nA) does not show the mirror path over the output at vdd ($high nA)"
}

proc spec_table {case} {
    set out [file join $::work $case.rst]
    lassign [run tclsh checks/spec_table.tcl tests/cases/$case.csv signoff/ota.toml $out] status output
    return [list $status $output $out]
}

test spec_table_from_values {
    lassign [spec_table values_small] status output out
    check {$status == 0} "values_small: $output"
    set text [slurp $out]
    check {[string first "generated by checks/spec_table.tcl" $text] >= 0} "no generator line"
    set expected "   * - tt fosc=20\n     - 0.5\n     - 0.75\n   * - ss_cold fosc=20\n     - 1.25\n     - not run"
    check {[string first $expected $text] >= 0} "schematic and extracted columns not side by side: $text"
    check {[string first "**offset_sigma** (mV)" $text] >= 0} "offset_sigma table missing"
    check {[string first "tt fosc=20, sigma of 30 samples" $text] >= 0} "quoted place was split"
    check {[string first "   * - ss_cold\n     - 63.99, 11.21\n     - not run" $text] >= 0} \
        "values printed at two points of one place are not both listed in order: $text"
    foreach case {values_garbled values_header no_such_values} {
        lassign [spec_table $case] status output out
        check {$status != 0} "$case: the table generator accepted it"
        check {![file exists $out] && ![file exists $out.part]} "$case: a table was written"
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

# the oscillator's measurement script, bench/qosc/measure.inc, on ideal signals of known answer

set measure_names {frequency_mhz quad_error_deg thd_i_pct thd_q_pct thd_i_even_pct thd_i_odd_pct thd_q_even_pct
    thd_q_odd_pct startup_us amp_i_mvpp amp_q_mvpp active_ua}
set measure_knee_names {knee_centre_mv knee_centre_signed_mv}
set measure_wt {2 * 3.141592653589793 * 20e6 * time}

# a deck of tests/cases with $ROOT and its placeholders filled, run by ngspice
proc measure_deck {case name {values {}}} {
    set text [string map [concat [list {$ROOT} $::root] $values] [slurp tests/cases/$case.sp]]
    set path [file join $::work $name.sp]
    spit $path $text
    lassign [run ngspice -b $path] status output
    spit [file join $::work $name.out] $output
    check {$status == 0} "$name: ngspice exited with status $status"
    return [list $output [figures $output]]
}

# the sign-off voids a run on an ngspice error or a failed meas, and judges every name = number line
proc measure_clean {name output} {
    foreach line [split $output \n] {
        check {![regexp -nocase {^\s*error|failed} $line]} "$name: '$line'"
    }
    foreach figure [dict keys [figures $output]] {
        check {$figure in $::measure_names || $figure in $::measure_knee_names} "$name: printed $figure"
    }
}

proc measure_silent {name found} {
    foreach figure [concat $::measure_names $::measure_knee_names] {
        check {![dict exists $found $figure]} "$name: printed [printed $found $figure]"
    }
}

proc measure_sine {name values} {
    set defaults {@OFFSET_I@ 0.6 @OFFSET_Q@ 0.6 @H3@ 0 @LAG@ 87}
    lassign [measure_deck measure_sine $name [dict merge $defaults $values]] output found
    measure_clean $name $output
    return $found
}

# out_i = 0.6 + envelope sin(phase), out_q 90 degrees behind
proc measure_envelope {name envelope phase} {
    lassign [measure_deck measure_envelope $name [list @ENVELOPE@ $envelope @PHASE@ $phase]] output found
    measure_clean $name $output
    return [list $output $found]
}

proc measure_startup {name envelope phase expected} {
    set found [lindex [measure_envelope $name $envelope $phase] 1]
    set value [figure $found startup_us $name]
    check {[near $value $expected 0.05]} "$name: startup_us = $value, expected $expected within one period"
}

test measure_quadrature_lag {
    foreach lag {87 93} {
        set found [measure_sine measure_lag_$lag [list @LAG@ $lag]]
        set value [figure $found quad_error_deg lag_$lag]
        check {[near $value 3 0.05]} "Q lagging I by $lag deg: quad_error_deg = $value, expected 3"
        set value [figure $found frequency_mhz lag_$lag]
        check {[near $value 20 0.002]} "Q lagging I by $lag deg: frequency_mhz = $value, expected 20"
        foreach name {amp_i_mvpp amp_q_mvpp} {
            set value [figure $found $name lag_$lag]
            check {[near $value 400 0.5]} "Q lagging I by $lag deg: $name = $value, expected 400"
        }
    }
}

test measure_q_leading {
    foreach {lead expected} {87 177 90 180} {
        set found [measure_sine measure_lead_$lead [list @LAG@ -$lead]]
        if {[dict exists $found quad_error_deg]} {
            set value [dict get $found quad_error_deg]
            check {[near $value $expected 0.05]} "Q leading I by $lead deg: quad_error_deg = $value, expected $expected"
        }
    }
}

# the same pair as measure_quadrature_lag at 87 deg, with dc offsets
test measure_offset {
    set base [figure [measure_sine measure_offset_none {}] quad_error_deg offset_none]
    foreach {case values} {
        between {@OFFSET_I@ 0.605 @OFFSET_Q@ 0.595}
        i_alone {@OFFSET_I@ 0.61}
        q_alone {@OFFSET_Q@ 0.61}
    } {
        set value [figure [measure_sine measure_offset_$case $values] quad_error_deg offset_$case]
        check {abs($value - $base) <= 0.1} "10 mV offset, $case: quad_error_deg = $value against $base without"
    }
}

# a third harmonic of 4 mV on 200 mV
test measure_thd {
    set found [measure_sine measure_thd_2pct {@H3@ 0.004}]
    set value [figure $found thd_i_pct thd_2pct]
    check {[near $value 2 0.1]} "thd_i_pct = $value, expected 2"
    set value [figure $found thd_q_pct thd_2pct]
    check {abs($value) < 0.05} "thd_q_pct = $value on a pure Q, expected near 0"
}

test measure_loop_decaying {
    lassign [measure_deck measure_loop measure_loop_decaying {@EPSILON@ -0.05}] output found
    measure_clean measure_loop_decaying $output
    measure_silent measure_loop_decaying $found
    check {[string first "measure: not sustained" $output] >= 0} "a decaying loop gave no 'measure: not sustained' line"
}

# gm / (2 pi 1 pF) = 20 MHz; the cubic term shortens the period by about epsilon^2 / 16
test measure_loop_limited {
    lassign [measure_deck measure_loop measure_loop_limited {@EPSILON@ 0.05}] output found
    measure_clean measure_loop_limited $output
    set value [figure $found frequency_mhz loop_limited]
    check {[near_pct $value 20 0.5]} "frequency_mhz = $value, expected 20 within 0.5 %"
}

# with exp(r t), the mean amplitude of five periods is exp(5 r T) times that of the five before
test measure_sustained_limit {
    foreach {change sustained} {1.018 1 1.022 0} {
        set name measure_sustained_$change
        lassign [measure_envelope $name "0.15 * exp(log($change) / 250e-9 * time)" $::measure_wt] output found
        if {$sustained} {
            foreach figure [lrange $::measure_names 0 end-1] {
                figure $found $figure $name
            }
        } else {
            measure_silent $name $found
            check {[string first "measure: not sustained" $output] >= 0} "$name: no 'measure: not sustained' line"
        }
    }
}

# the envelope 0.2 (1 - exp(-(t - 0.1 us) / 0.25 us)) brings the peaks within 10 % at
# 0.1 + 0.25 ln 10 = 0.6756 us; those of sin(2 pi 20 MHz t) lie at 12.5 ns + k 25 ns,
# so the first settled one is at 0.6875 us (0.6625 us is 10.5 % low), and the period
# holds from the first one on: startup_us = 0.6875 - 0.010 = 0.6775
test measure_startup_envelope {
    set settled [expr {0.1 + 0.25 * log(10)}]
    set expected [expr {0.0125 + 0.025 * ceil(($settled - 0.0125) / 0.025) - 0.01}]
    measure_startup measure_startup_envelope "time < 100e-9 ? 0 : 0.2 * (1 - exp(-(time - 100e-9) / 250e-9))" \
        $::measure_wt $expected
}

# both from t0 = 0.1 us at the frequency f (1 + d exp(-(t - t0) / tau_f)), d = 0.2; a
# period is 1 / (1 + d) of the final one, within 1 % once d <= 0.0101
# period later: tau_a = 50 ns brings the peaks into the band at t0 + 0.05 ln 10 = 0.215 us,
# tau_f = 0.3 us the periods at t0 + 0.3 ln(0.2 / 0.0101) = 0.9957 us, and the first period
# centred past that ends half to one and a half periods later: startup_us = 0.9957 + 0.05
# - 0.010 = 1.0357
# amplitude later: tau_f = 50 ns settles the periods at t0 + 0.05 ln(0.2 / 0.0101) = 0.249 us,
# tau_a = 0.4 us the peaks at t0 + 0.4 ln 10 = 1.0210 us; the glide advances the phase by
# 2 pi f d tau_f, so the peaks lie at t0 - d tau_f + (2 m + 1) T / 4 = 0.0900 us + 12.5 ns
# + m 25 ns, the first settled one at 1.0275 us: startup_us = 1.0175
test measure_startup_later_of_two {
    set period_settled [expr {0.1 + 0.3 * log(0.2 / 0.0101)}]
    set amplitude_settled [expr {0.1 + 0.4 * log(10)}]
    set peak [expr {0.09 + 0.0125 + 0.025 * ceil(($amplitude_settled - 0.09 - 0.0125) / 0.025)}]
    foreach {case tau_a tau_f expected} [list \
        period_later 50e-9 300e-9 [expr {$period_settled + 0.05 - 0.01}] \
        amplitude_later 400e-9 50e-9 [expr {$peak - 0.01}] \
    ] {
        set envelope "time < 100e-9 ? 0 : 0.2 * (1 - exp(-(time - 100e-9) / $tau_a))"
        set phase "time < 100e-9 ? 0 : 2 * 3.141592653589793 * 20e6 * (time - 100e-9 + 0.2 * $tau_f * (1 - exp(-(time - 100e-9) / $tau_f)))"
        measure_startup measure_startup_$case $envelope $phase $expected
    }
}

# 0.2 V (1 + overshoot) up to 0.3 us, falling linearly to 0.2 V at 0.7 us
# 9.5 %: every peak lies in the band, so start-up ends with the first period, at the
# second rising crossing after 10 ns: startup_us = 0.100 - 0.010 = 0.090
# 10.5 %: peaks lie outside until 1 + 0.105 (0.7 - t) / 0.4 <= 1.1, t >= 0.3190 us, and
# the next peak is at 0.3375 us: startup_us = 0.3275
test measure_peak_band {
    foreach {overshoot expected} {0.095 0.09 0.105 0.3275} {
        set envelope "0.2 * (1 + $overshoot * min(1, max(0, (700e-9 - time) / 400e-9)))"
        measure_startup measure_peak_band_$overshoot $envelope $::measure_wt $expected
    }
}

# periods of (1 + p) 50 ns up to 0.5 us, then of 50 ns, with a continuous phase
# 0.95 %: every period lies in the band, so start-up ends at the second rising crossing,
# 2 x 50.475 ns: startup_us = 0.1010 - 0.010 = 0.0910
# 1.05 %: rising crossings at k x 50.525 ns up to the ninth (454.7 ns), the tenth at
# 0.5 us + (10 - 9.896) x 50 ns = 505.2 ns; that period, 50.47 ns, is 0.94 % long, so
# startup_us = 0.5052 - 0.010 = 0.4952
test measure_period_band {
    set cycles [expr {0.5 / (0.05 * 1.0105)}]
    foreach {long expected} [list 0.0095 [expr {2 * 0.05 * 1.0095 - 0.01}] \
            0.0105 [expr {0.5 + (ceil($cycles) - $cycles) * 0.05 - 0.01}]] {
        set phase "2 * 3.141592653589793 * 20e6 * (min(time, 500e-9) / (1 + $long) + max(0, time - 500e-9))"
        measure_startup measure_period_band_$long 0.2 $phase $expected
    }
}

# fourier numbers its vectors by the calls of the whole session
test measure_two_calls {
    lassign [measure_deck measure_twice measure_two_calls] output
    measure_clean measure_two_calls $output
    foreach {name expected tolerance} {thd_i_pct {2 4} 0.1 quad_error_deg {3 10} 0.05} {
        set values [figure_values $output $name]
        check {[llength $values] == 2} "$name printed [llength $values] times, not once for each run"
        foreach value $values want $expected run {first second} {
            check {[near $value $want $tolerance]} "$run run: $name = $value, expected $want"
        }
    }
}

# a swing under 1 mV over the last third is no oscillation: 1.1 mVpp is measured,
# 0.9 mVpp and a flat out_i are not, and none of the three makes an error
test measure_swing_floor {
    foreach {case amplitude sustained} {1p1 0.00055 1 0p9 0.00045 0 flat 0 0} {
        set name measure_swing_$case
        lassign [measure_envelope $name $amplitude $::measure_wt] output found
        if {$sustained} {
            set value [figure $found frequency_mhz $name]
            check {[near $value 20 0.01]} "$name: frequency_mhz = $value, expected 20"
        } else {
            measure_silent $name $found
            check {[regexp -line {^measure: not sustained, out_i swings \S+ V over the last third of the run, under 1 mV$} $output]} \
                "$name: no word on the swing under 1 mV"
        }
    }
}

# at the deck's 0.075 ns step a period of 620 MHz spans 21.5 points and is
# measured, one of 700 MHz spans 19.0 and is refused
test measure_resolution_floor {
    foreach {mhz resolved} {620 1 700 0} {
        set name measure_resolution_$mhz
        lassign [measure_envelope $name 0.2 "2 * 3.141592653589793 * ${mhz}e6 * time"] output found
        if {$resolved} {
            set value [figure $found frequency_mhz $name]
            check {[near_pct $value $mhz 0.5]} "$name: frequency_mhz = $value, expected $mhz"
        } else {
            measure_silent $name $found
            check {[regexp -line {^measure: not resolved, \S+ points a period on average, fewer than 20$} $output]} \
                "$name: no word on the unresolved period"
        }
    }
}

# 1.2 V across 12 kohm
test measure_supply_current {
    lassign [measure_deck measure_supply measure_supply_current] output
    measure_clean measure_supply_current $output
    set values [figure_values $output active_ua]
    check {[llength $values] == 1} "active_ua printed [llength $values] times, expected once, with meas_supply"
    check {[near_pct [lindex $values 0] 100 0.1]} "active_ua = [lindex $values 0], expected 100"
    set values [figure_values $output frequency_mhz]
    check {[llength $values] == 2} "frequency_mhz printed [llength $values] times, expected with and without meas_supply"
}

test measure_refuses_bad_input {
    set q "Bq out_q 0 V = 0.6 - 0.2 * cos($::measure_wt)"
    foreach {case source control message} [list \
        missing_q "" "" {no v\(out_q\) in the current plot} \
        short_run $q "tran 1n 5n 0 1n\nlinearize\nset meas_start = 1n" {the run has 6 points, fewer than 10} \
        no_time $q op {no time vector in the current plot} \
        start_unset $q "unset meas_start" {meas_start is not set} \
        start_outside $q "set meas_start = 5u" {meas_start \S+ s is not inside the run} \
        supply_missing $q "set meas_supply = vnone" {no current i\(vnone\) in the current plot} \
    ] {
        set name measure_refuses_$case
        lassign [measure_deck measure_errors $name [list @Q_SOURCE@ $source @CASE@ $control]] output found
        check {[regexp -line "^error: measure.inc: $message\$" $output]} "$case: no line 'error: measure.inc: $message'"
        measure_silent $name $found
        check {[string first "meas_ok is 0" $output] >= 0} "$case: meas_ok is not 0"
        if {$case ne "missing_q"} {
            check {[string first "first call meas_ok is 1" $output] >= 0} "$case: the call before the failing one did not measure"
        }
        check {[string first "stale frequency" $output] < 0} "$case: the failed call kept the last call's frequency"
    }
}

# tests/cases/SCRIPT_steps.sp runs bench/qosc/SCRIPT.inc once, changes the run by
# CONTROL and runs it again: the first call must succeed and the second must set
# FLAG to 0 with exactly one line of reason, MESSAGE, and print no figure; returns
# the figures found
proc failed_step {script flag case control message} {
    lassign [measure_deck ${script}_steps ${script}_failed_$case [list @CASE@ $control]] output found
    check {[string first "first call $flag is 1" $output] >= 0} "$case: the first call of $script.inc left $flag at 0"
    check {[regexp -line "^$message\$" $output]} "$case: no line '$message'"
    set reasons [regexp -all -line "^(error: $script\\.inc|$script):" $output]
    check {$reasons == 1} "$case: $reasons lines of reason, expected one"
    check {[string first "\n$flag is 0" $output] >= 0} "$case: $flag is not 0"
    set printed [regexp -line -inline {^\S+ =.*$} $output]
    check {$printed eq ""} "$case: printed '$printed'"
    return $found
}

# a call that fails after one that measured, in the same session: no figure and
# exactly one line of reason; a fourier of the deck's own puts the count of
# fourier calls that measure.inc keeps out of step
test measure_failed_step {
    set rerun "reset\ntran 0.075n 3u 0 0.075n"
    set fourier {no fourier21 and fourier22 after the fourier, whose count a fourier outside measure.inc puts out of step}
    foreach {case control message} [list \
        missing_q "linearize out_i" {error: measure.inc: no v\(out_q\) in the current plot} \
        flat "alterparam amplitude = 0\n$rerun" \
            {measure: not sustained, out_i swings \S+ V over the last third of the run, under 1 mV} \
        few_periods "alterparam frequency = 3e6\n$rerun" \
            {measure: not sustained, 8 rising crossings after meas_start, fewer than 11} \
        fourier_same_run "fourier 20e6 v(out_i) > /dev/null" "error: measure.inc: $fourier" \
        fourier_new_run "fourier 20e6 v(out_i) > /dev/null\n$rerun" "error: measure.inc: $fourier" \
    ] {
        set found [failed_step measure meas_ok $case $control $message]
        measure_silent measure_failed_$case $found
    }
}

# 3 us of 20 MHz at 0.075 ns, with and without the measurement
test measure_speed {
    set values {@OFFSET_I@ 0.6 @OFFSET_Q@ 0.6 @H3@ 0 @LAG@ 87}
    set start [clock milliseconds]
    lassign [measure_deck measure_sine measure_speed_with $values] output found
    set with [expr {[clock milliseconds] - $start}]
    figure $found frequency_mhz speed_with
    check {[regexp {No. of Data Rows : (\d+)} $output -> rows] && $rows >= 40000} "the run is not of 40000 points"
    set start [clock milliseconds]
    lassign [measure_deck measure_sine measure_speed_without \
        [concat $values [list {source $ROOT/bench/qosc/measure.inc} {echo "not measured"}]]] output found
    set without [expr {[clock milliseconds] - $start}]
    check {![dict exists $found frequency_mhz]} "the run without measure.inc printed a frequency"
    check {$with - $without < 2500} "measure.inc took [expr {$with - $without}] ms on $rows points"
}

# THD split by order on the 200 mV fundamental: harmonics 2, 4, 6 and 8 against 3, 5, 7 and 9
proc measure_harmonics {name values} {
    set defaults {@I2@ 0 @I3@ 0 @I4@ 0 @I7@ 0 @I8@ 0 @I9@ 0 @Q2@ 0 @Q3@ 0}
    lassign [measure_deck measure_harmonics $name [dict merge $defaults $values]] output found
    measure_clean $name $output
    return $found
}

test measure_thd_split {
    foreach {case values expected} {
        second {@I2@ 0.006 @I3@ 0.002 @Q2@ 0.002 @Q3@ 0.006} {3 1 1 3}
        third {@I2@ 0.002 @I3@ 0.006 @Q2@ 0.006 @Q3@ 0.002} {1 3 3 1}
        higher {@I4@ 0.004 @I8@ 0.002 @I7@ 0.001 @I9@ 0.002} {2.2361 1.1180 0 0}
        pure {} {0 0 0 0}
    } {
        set found [measure_harmonics measure_split_$case $values]
        foreach part {i_even i_odd q_even q_odd} want $expected {
            set value [figure $found thd_${part}_pct split_$case]
            check {[near $value $want 0.01]} "$case: thd_${part}_pct = $value, expected $want"
        }
        foreach side {i q} {
            set thd [figure $found thd_${side}_pct split_$case]
            set even [dict get $found thd_${side}_even_pct]
            set odd [dict get $found thd_${side}_odd_pct]
            check {abs(sqrt($even ** 2 + $odd ** 2) - $thd) <= 0.001 * $thd + 1e-4} \
                "$case: even $even and odd $odd do not add up to thd_${side}_pct = $thd"
        }
    }
}

# a deck that asks fourier for five frequencies still gets harmonics 2 to 9
test measure_thd_split_nfreqs {
    set values [list @I2@ 0 @I3@ 0 @I4@ 0.004 @I7@ 0.001 @I8@ 0.002 @I9@ 0.002 @Q2@ 0 @Q3@ 0 \
        "set num_threads=1" "set num_threads=1\nset nfreqs = 5"]
    lassign [measure_deck measure_harmonics measure_split_nfreqs $values] output found
    measure_clean measure_split_nfreqs $output
    foreach part {i i_even i_odd q} want {2.5 2.2361 1.1180 0} {
        set value [figure $found thd_${part}_pct split_nfreqs]
        check {[near $value $want 0.01]} "thd_${part}_pct = $value, expected $want"
    }
}

# knee stand-ins at xdut.xlim.a and xdut.xlim.s around an I node of mean @OFFSET@
proc measure_knees {name values} {
    set defaults [list @UPPER@ 0.75 @LOWER@ 0.45 @OFFSET@ 0.6 @KNEES@ {( xdut.xlim.a xdut.xlim.s )}]
    return [measure_deck measure_knees $name [dict merge $defaults $values]]
}

# the max or min of a [[spec]] row of a configuration
proc spec_limit {path row key} {
    foreach block [lrange [split [string map [list {[[} \x01] [slurp $path]] \x01] 1 end] {
        if {[string match {spec]]*} $block] && [regexp -line "^name = \"$row\"\$" $block]} {
            if {[regexp -line "^$key = (\[-+0-9.eE\]+)\$" $block -> value]} {
                return $value
            }
        }
    }
    fail "$path has no \[\[spec\]\] row $row with a $key"
}

# knees 300 mV apart centred 10 mV above or below out_i, knees 420 mV apart centred
# 10 mV below, and out_i 13 mV under a centred pair
test measure_knee_centre_both_orders {
    foreach {case values expected} {
        above {@UPPER@ 0.76 @LOWER@ 0.46} 10
        below {@UPPER@ 0.74 @LOWER@ 0.44} -10
        unequal {@UPPER@ 0.80 @LOWER@ 0.38} -10
        low_node {@OFFSET@ 0.587} 13
    } {
        lassign [measure_knees measure_knees_$case $values] output found
        measure_clean measure_knees_$case $output
        set signed [figure $found knee_centre_signed_mv knees_$case]
        set value [figure $found knee_centre_mv knees_$case]
        check {[near $signed $expected 0.02]} "$case: knee_centre_signed_mv = $signed, expected $expected"
        check {[near $value [expr {abs($expected)}] 0.02]} "$case: knee_centre_mv = $value, expected [expr {abs($expected)}]"
    }
}

# 0.1 mV inside the rows' limit passes and 0.1 mV past it fails, the centre above or below
test measure_knee_centre_at_the_limit {
    set limit [spec_limit signoff/qosc.toml knee_centre max]
    set samples [spec_limit signoff/qosc.toml knee_centre_mc max]
    check {$samples == $limit} "knee_centre_mc has a max of $samples mV, knee_centre $limit mV"
    foreach {case shift passes} [list inside [expr {$limit - 0.1}] 1 past [expr {$limit + 0.1}] 0 \
            past_below [expr {-$limit - 0.1}] 0] {
        set upper [expr {0.75 + $shift / 1000.0}]
        set lower [expr {0.45 + $shift / 1000.0}]
        lassign [measure_knees measure_knees_$case [list @UPPER@ $upper @LOWER@ $lower]] output found
        measure_clean measure_knees_$case $output
        set value [figure $found knee_centre_mv knees_$case]
        check {[near $value [expr {abs($shift)}] 0.02]} "$case: knee_centre_mv = $value, expected [expr {abs($shift)}]"
        check {($value <= $limit) == $passes} "$case: knee_centre_mv = $value against the limit of $limit mV"
    }
}

# missing, extra and swapped knee nodes give no knee figure and say why; the rest is measured
test measure_knee_centre_refuses_bad_input {
    foreach {case values message} {
        upper_missing {@KNEES@ {( xdut.xlim.b xdut.xlim.s )}} {no knee v\(xdut.xlim.b\) in the current plot}
        lower_missing {@KNEES@ {( xdut.xlim.a xdut.xlim.t )}} {no knee v\(xdut.xlim.t\) in the current plot}
        no_limiter {{Xlim knees} {* no limiter}} {no knee v\(xdut.xlim.a\) in the current plot}
        one_name {@KNEES@ xdut.xlim.a} {meas_knees must name two nodes, the upper and the lower knee, and names 1}
        three_names {@KNEES@ {( xdut.xlim.a xdut.xlim.s out_i )}} \
            {meas_knees must name two nodes, the upper and the lower knee, and names 3}
        swapped {@KNEES@ {( xdut.xlim.s xdut.xlim.a )}} \
            {the upper knee v\(xdut.xlim.s\) lies below the lower knee v\(xdut.xlim.a\)}
    } {
        lassign [measure_knees measure_knees_$case $values] output found
        check {[regexp -line "^error: measure.inc: $message\$" $output]} "$case: no line 'error: measure.inc: $message'"
        foreach name $::measure_knee_names {
            check {![dict exists $found $name]} "$case: printed [printed $found $name]"
        }
        figure $found frequency_mhz knees_$case
    }
}

# least source-gate voltage of two stand-in mirror gates over the last ten periods;
# each gate dips to within 50 mV of the source before those periods
proc least_vsg_case {name values} {
    set defaults [list @SWING1@ 0.1 @SWING2@ 0.05 @CASE@ {} @LEAST@ {set least_vsg = ( gm1 src g1 gm2 src g2 )}]
    lassign [measure_deck least_vsg $name [dict merge $defaults $values]] output found
    return [list $output $found]
}

test least_vsg_known_answer_both_orders {
    foreach {case values expected} {
        first_deeper {@SWING1@ 0.1 @SWING2@ 0.05} {200 250}
        second_deeper {@SWING1@ 0.05 @SWING2@ 0.1} {250 200}
    } {
        lassign [least_vsg_case least_vsg_$case $values] output found
        check {![regexp -line -nocase {^\s*error|failed} $output]} "$case: [lindex [regexp -line -inline -nocase {^.*(error|failed).*$} $output] 0]"
        foreach name {gm1 gm2} want $expected {
            set value [figure $found least_vsg_${name}_mv least_vsg_$case]
            check {[near $value $want 0.05]} "$case: least_vsg_${name}_mv = $value, expected $want"
        }
    }
}

test least_vsg_refuses_bad_input {
    foreach {case values message} {
        gate_missing {@LEAST@ {set least_vsg = ( gm1 src g1 gm2 src g3 )}} {no v\(src\) or v\(g3\) in the current plot}
        source_missing {@LEAST@ {set least_vsg = ( gm1 vdd g1 gm2 src g2 )}} {no v\(vdd\) or v\(g1\) in the current plot}
        two_words {@LEAST@ {set least_vsg = ( gm1 src )}} {least_vsg must hold triples of a name, a source and a gate node, and holds 2 words}
        unset {@LEAST@ {unset least_vsg}} {least_vsg is not set}
        no_periods {@CASE@ {set meas_start = 1.45u}} {measure.inc measured no periods in this run}
    } {
        lassign [least_vsg_case least_vsg_$case $values] output found
        check {[regexp -line "^error: least_vsg.inc: $message\$" $output]} "$case: no line 'error: least_vsg.inc: $message'"
        foreach name {gm1 gm2} {
            check {![dict exists $found least_vsg_${name}_mv]} "$case: printed [printed $found least_vsg_${name}_mv]"
        }
        check {[string first "least_vsg_ok is 0" $output] >= 0} "$case: least_vsg_ok is not 0"
    }
}

# second method on the schematic loop at tt: the model's own vgs of each M1 over the
# same periods; at tt gm1 and gm2 differ by about 9 mV, so 1 mV catches a swap of
# the two, of a node or of the sign
test least_vsg_against_the_device {
    set cells [lmap cell {qosc ota ota_unit bias vcm limiter} {file join build netlist $cell.spice}]
    lassign [bench_case tests/cases/least_vsg_device.sp least_vsg_device {} $cells] status output
    check {$status == 0} "least_vsg_device.sp failed: [lindex [split $output \n] end]"
    set found [figures $output]
    foreach name {gm1 gm2} {
        set nodes [figure $found least_vsg_${name}_mv least_vsg_device]
        set device [figure $found device_${name}_mv least_vsg_device]
        check {$nodes > 100 && [near $nodes $device 1]} "$name: $nodes mV from the nodes, $device mV from the device's vgs"
    }
}

# the oscillator's sizing and benches on stand-ins

# C = 2 fF/um2 x (W + 0.15)^2: 900 fF is a side of sqrt(450) - 0.15 = 21.06 um and
# 400 fF one of sqrt(200) - 0.15 = 13.99 um
test sizing_loop_capacitors_known_answer {
    set out [file join $::work params_nodecap.tcl]
    lassign [run tclsh sizing/size.tcl sizing/devices.tbl $out nodecap=tests/cases/nodecap_known.tbl] status output
    check {$status == 0} "size.tcl failed: $output"
    set params [sizing_params $out qosc]
    foreach {name expected} {c1_cap_w 21.06 c1_cap_l 21.06 c2_cap_w 13.99 c2_cap_l 13.99} {
        check {[dict exists $params $name]} "$out has no qosc $name"
        check {[near [dict get $params $name] $expected 0.011]} "$name = [dict get $params $name], expected $expected"
    }
    set out [file join $::work params_nodecap_large.tcl]
    sizing_refused nodecap_too_large [list sizing/devices.tbl $out nodecap=tests/cases/nodecap_too_large.tbl] \
        $out {the I node's parasitic capacitance of 995.0 fF leaves 5.0 fF for its MiM capacitor}
    set out [file join $::work params_nodecap_missing.tcl]
    sizing_refused nodecap_missing [list sizing/devices.tbl $out nodecap=tests/cases/no_such_nodecap.tbl] \
        $out {no node capacitance table}
}

# second method for the MiM formula of sizing/loop.tcl: the kit's model at tt in an
# ac run, 21.06 um square, against the 900 fF of the formula
test loop_capacitor_against_the_model {
    lassign [bench_case tests/cases/mim_ac.sp mim_ac {} {}] status output
    check {$status == 0} "mim_ac.sp failed: [lindex [split $output \n] end]"
    set value [figure [figures $output] mim_ff mim_ac]
    check {[near_pct $value 900 1]} "the model gives $value fF, the formula 900 fF"
}

# the stand-in puts 350 fF (300 fF and the bench's 50 fF load) on out_i and 130 fF
# on out_q beside its MiM capacitors, at every ibias
test nodecap_bench_known_answer {
    set cell [cell_file nodecap_known nodecap_ideal {@CI@ 300f @CQ@ 80f}]
    lassign [bench_case bench/qosc/nodecap.sp nodecap_known {} [list $cell]] status output
    check {$status == 0} "nodecap.sp failed: [lindex [split $output \n] end]"
    set rows [lsearch -all -inline -regexp [split $output \n] {^row }]
    check {[llength $rows] == 3} "nodecap.sp printed [llength $rows] rows, not three"
    foreach row $rows {
        lassign $row - ibias c_i c_q
        check {[near_pct $c_i 350 1] && [near_pct $c_q 130 1]} "'$row': expected 350 and 130 fF"
    }
}

proc run20_case {name values} {
    set cell [cell_file $name qosc_ideal $values]
    lassign [bench_case bench/qosc/run20.sp $name {cload=50f} [list $cell]] status output
    check {$status == 0} "$name: run20.sp failed: [lindex [split $output \n] end]"
    return [list [figures $output] $output]
}

set run20_figures {frequency_mhz quad_error_deg thd_i_pct thd_q_pct thd_i_even_pct thd_i_odd_pct thd_q_even_pct
    thd_q_odd_pct startup_us active_ua amp_i_mvpp amp_q_mvpp trim_ibias_ua trim_steps}

# the stand-in gives 20 MHz at 7 uA with 1 pF and goes as ibias^0.8; the bench's
# 50 fF loads move 20 MHz to 7 x 1.05^(1 / 0.8) = 7.443 uA, reached from the params
# file's ibias20_ua (21.9 MHz there); the supply is 100 uA + 1e-5 x 7.443 uA x
# 10 kohm plus ibias itself, 108.19 uA, and the cubic term holds out_i at 0.2 V of peak
test run20_trim_known_answer {
    lassign [run20_case run20_known {@FMHZ@ 20 @IBIAS20@ 7e-6 @POWER@ 0.8 @DRIFT@ 1 @EPSILON@ 0.1}] found output
    foreach name $::run20_figures {
        figure $found $name run20_known
    }
    set steps [dict get $found trim_steps]
    check {$steps >= 2 && $steps <= 4} "trim_steps = $steps: the search started at [sweep_param ibias20_ua] uA, 21.9 MHz"
    foreach {name expected percent} {frequency_mhz 20 1 trim_ibias_ua 7.443 1.3 active_ua 108.19 1 amp_i_mvpp 400 5} {
        set value [dict get $found $name]
        check {[near_pct $value $expected $percent]} "$name = $value, expected $expected within $percent %"
    }
    check {[dict get $found quad_error_deg] < 0.3} "quad_error_deg = [dict get $found quad_error_deg] for an ideal loop"
}

proc run20_prints_nothing {name values reason} {
    lassign [run20_case $name $values] found output
    foreach name $::run20_figures {
        check {![dict exists $found $name]} "$name: [printed $found $name] although $reason"
    }
    return $output
}

test run20_without_a_trim_prints_nothing {
    set output [run20_prints_nothing run20_stuck {@FMHZ@ 22 @IBIAS20@ 7e-6 @POWER@ 0 @DRIFT@ 1 @EPSILON@ 0.1} \
        "ibias does not move the frequency"]
    check {[string match "*did not move*" $output]} "no word on the frozen frequency"
    run20_prints_nothing run20_decaying {@FMHZ@ 20 @IBIAS20@ 7e-6 @POWER@ 0.8 @DRIFT@ 1 @EPSILON@ -0.05} \
        "the loop decays"
    run20_prints_nothing run20_drifting {@FMHZ@ 20 @IBIAS20@ 7e-6 @POWER@ 0.8 @DRIFT@ 1.03 @EPSILON@ 0.1} \
        "the measured run ends 3 % above 20 MHz"
}

# run20 takes the limiter's replica nodes a and s as the upper and the lower knee: with
# stand-ins centred 8 mV above the stand-in loop's mean of 0.6 V it prints 8 mV, and on the
# stand-in without them it prints the other figures, no knee figure and a word on it
test run20_knee_centre {
    set values {@FMHZ@ 20 @IBIAS20@ 7e-6 @POWER@ 0.8 @DRIFT@ 1 @EPSILON@ 0.1}
    set knees ".subckt run20_knees\nBa a 0 V = 0.758 + 0.01 * sin(4 * 3.141592653589793 * 20e6 * time)\nBs s 0 V = 0.458\n.ends"
    lassign [run20_case run20_knees [concat $values [list .ends "Xlim run20_knees\n.ends\n$knees"]]] found output
    foreach name $::run20_figures {
        figure $found $name run20_knees
    }
    set signed [figure $found knee_centre_signed_mv run20_knees]
    check {[near $signed 8 0.05]} "knee_centre_signed_mv = $signed, expected 8"
    check {[near [figure $found knee_centre_mv run20_knees] 8 0.05]} "knee_centre_mv = [dict get $found knee_centre_mv], expected 8"

    lassign [run20_case run20_no_knees $values] found output
    foreach name $::run20_figures {
        figure $found $name run20_no_knees
    }
    foreach name {knee_centre_mv knee_centre_signed_mv} {
        check {![dict exists $found $name]} "a loop without knee nodes printed [printed $found $name]"
    }
    check {[regexp -line {^error: measure.inc: no knee v\(xdut.xlim.a\) in the current plot$} $output]} \
        "no word on the missing knee node"
    check {[regexp -line {^no knee_centre figure: } $output]} "run20 said nothing of the missing knee figure"
    check {[regexp -line {^no least_vsg figure in the measured run$} $output]} "run20 said nothing of the missing mirror gates"
    foreach name {least_vsg_gm1_mv least_vsg_gm2_mv} {
        check {![dict exists $found $name]} "a loop without mirror gates printed [printed $found $name]"
    }
}

# stand-in mirror gates x in xgm1 and xgm2 under vdd = 1.2 V at tt, 0.1 and 0.05 V
# of 20 MHz sine about 0.9 V
test run20_least_vsg {
    set values {@FMHZ@ 20 @IBIAS20@ 7e-6 @POWER@ 0.8 @DRIFT@ 1 @EPSILON@ 0.1}
    set gates ".subckt run20_gate_a\nBx x 0 V = 0.9 + 0.1 * sin(2 * 3.141592653589793 * 20e6 * time)\n.ends\n"
    append gates ".subckt run20_gate_b\nBx x 0 V = 0.9 + 0.05 * sin(2 * 3.141592653589793 * 20e6 * time)\n.ends"
    lassign [run20_case run20_gates [concat $values [list .ends "Xgm1 run20_gate_a\nXgm2 run20_gate_b\n.ends\n$gates"]]] \
        found output
    foreach name $::run20_figures {
        figure $found $name run20_gates
    }
    foreach name {gm1 gm2} expected {200 250} {
        set value [figure $found least_vsg_${name}_mv run20_gates]
        check {[near $value $expected 0.1]} "least_vsg_${name}_mv = $value, expected $expected"
    }
}

# second method for excess.sp's net excess: the growth rate sigma of a small start
# at the tt 20 MHz bias gives epsilon = 2 sigma / omega, with omega from the same
# bench; both must agree within 15 %, which a factor of 2 or a sign does not
test loop_excess_against_a_small_start {
    set cells [lmap cell {qosc ota ota_unit bias vcm limiter} {file join build netlist $cell.spice}]
    lassign [bench_case bench/qosc/excess.sp loop_excess {cload=50f} $cells] status output
    check {$status == 0} "excess.sp failed: [lindex [split $output \n] end]"
    set epsilons [figure_values $output loop_epsilon]
    set frequencies [figure_values $output loop_mhz]
    check {[llength $epsilons] == 3 && [llength $frequencies] == 3} "excess.sp printed [llength $epsilons] values, not three"
    set top [figure_values $output loop_top_mhz]
    check {$top eq [list [lindex $frequencies 2]]} "loop_top_mhz is '$top', not the top's loop_mhz [lindex $frequencies 2]"
    lassign [bench_case tests/cases/growth.sp loop_growth {} $cells] status output
    check {$status == 0} "growth.sp failed: [lindex [split $output \n] end]"
    set found [figures $output]
    set sigma [figure $found growth_sigma loop_growth]
    check {[figure $found late_mvpp loop_growth] < 60} "the small start reached [dict get $found late_mvpp] mVpp, into the limiter"
    set epsilon [expr {2 * $sigma / (2 * 3.141592653589793 * [lindex $frequencies 1] * 1e6)}]
    check {[near_pct $epsilon [lindex $epsilons 1] 15]} \
        "small start gives epsilon $epsilon, the admittance bench [lindex $epsilons 1]"
}

# lag.sp at tt: the loads of each node add up to the node that the loop sees, the
# MiM's share is the kit's 2 fF/um2 on (W + 0.15 um)(L + 0.15 um), each pole's share
# by sensitivity agrees with the lag lost when its capacitance is cancelled, the
# loop's lag is twice that of a lone transconductor on the same bias lines, and the
# hold copy has XHI's size and the model's drain capacitance at the loop's own VCM
test lag_bench_parts_and_second_ways {
    set cells [lmap cell {qosc ota ota_unit bias vcm limiter} {file join build netlist $cell.spice}]
    lassign [bench_case bench/qosc/lag.sp lag_tt {cload=50f} $cells] status output
    check {$status == 0} "lag.sp failed: [lindex [split $output \n] end]"
    foreach name {lag_ibias_ua lag_vcm_mv lag_loop_mhz lag_deg lag_predicted_deg cap_i_ff cap_q_ff
            cap_i_hold_ff cap_q_hold_ff triode_least_mv} {
        set values($name) [figure_values $output $name]
        check {[llength $values($name)] == 2} "$name printed [llength $values($name)] times, not twice"
    }
    check {[near_pct [lindex $values(lag_loop_mhz) 0] 20 0.1]} "the 20 MHz point runs at [lindex $values(lag_loop_mhz) 0] MHz"
    check {[near_pct [lindex $values(lag_ibias_ua) 1] [sweep_param ibias_high_ua] 0.01]} \
        "the second point is at [lindex $values(lag_ibias_ua) 1] uA, not the top of the sweep"
    foreach node {i q} {
        set parts [figure_values $output cap_${node}_parts_ff]
        foreach whole $values(cap_${node}_ff) part $parts {
            check {[near_pct $part $whole 1]} "the loads of node $node add up to $part fF against $whole fF"
        }
    }
    foreach node {i q} number {2 1} {
        set side [expr {[sweep_param c${number}_cap_w] + 0.15}]
        set expected [expr {2 * $side * $side}]
        foreach value [figure_values $output cap_${node}_mim_ff] {
            check {[near_pct $value $expected 1]} "C$number reads $value fF, the area formula $expected fF"
        }
    }
    foreach ota {1 2} {
        foreach pole {sa sb fa fb x y1 y2} {
            foreach share [figure_values $output node_lag_gm$ota$pole] cut [figure_values $output node_cut_gm$ota$pole] {
                check {[near $share $cut [expr {max(0.03, 0.1 * abs($cut))}]]} \
                    "gm$ota $pole: $share deg by sensitivity, $cut deg by cancelling"
            }
        }
    }
    foreach lag $values(lag_deg) predicted $values(lag_predicted_deg) {
        check {$lag > 0 && [near $lag $predicted 0.5]} "the loop lags $lag deg, twice the lone transconductor $predicted deg"
    }

    # hold copy against XHI and against the model's own terms
    check {[regexp -line {^lag: hold copy at W (\S+) um, L (\S+) um, nf (\S+)$} $output -> copy(W) copy(L) copy(nf)]} \
        "lag.sp printed no size of its hold copy"
    check {[regexp -line {^XHI .*$} [slurp build/netlist/qosc.spice] line]} "build/netlist/qosc.spice has no XHI"
    foreach key {W L nf} {
        check {[regexp " $key=(\[0-9.\]+) " $line -> size]} "XHI has no $key: $line"
        check {[string is double -strict $copy($key)] && [near $copy($key) $size 0.0005]} \
            "the hold copy has $key = $copy($key), XHI $key = $size"
    }
    foreach current $values(lag_ibias_ua) vcm $values(lag_vcm_mv) point {mid top} \
            hold_i $values(cap_i_hold_ff) hold_q $values(cap_q_hold_ff) {
        lassign [bench_case tests/cases/lag_hold.sp lag_hold_$point [list cload=50f point_ua=$current] $cells] status held
        check {$status == 0} "lag_hold.sp at $current uA failed: [lindex [split $held \n] end]"
        set found [figures $held]
        set loop_vcm [figure $found loop_vcm_mv lag_hold_$point]
        check {[near $vcm $loop_vcm 1]} "at $current uA the copies sit at $vcm mV, the loop's VCM is $loop_vcm mV"
        set expected [figure $found hold_drain_ff lag_hold_$point]
        foreach node {i q} value [list $hold_i $hold_q] {
            check {[near_pct $value $expected 10]} \
                "at $current uA the hold copy on node $node reads $value fF, the model's terms $expected fF"
        }
    }
}

# lag.sp on a params.spice without hold_w must stop before any figure
test lag_bench_refuses_params_without_hold {
    set params [file join $::work params_without_hold.spice]
    set lines [lsearch -all -inline -not -regexp [split [slurp sizing/params.spice] \n] {^\.param hold_w }]
    spit $params [join $lines \n]
    check {[regexp {hold_l} [slurp $params]] && ![regexp {hold_w} [slurp $params]]} "$params still has hold_w, or no hold_l"
    set cells [lmap cell {qosc ota ota_unit bias vcm limiter} {file join build netlist $cell.spice}]
    lassign [bench_case bench/qosc/lag.sp lag_without_hold {cload=50f} $cells [list {$ROOT/sizing/params.spice} $params]] \
        status output
    check {$status != 0} "lag.sp without hold_w exited 0"
    set found [figures $output]
    check {[dict size $found] == 0} "lag.sp without hold_w printed [dict keys $found]"
    check {[string first {Undefined parameter [hold_w]} $output] >= 0} \
        "no reason names hold_w: [lindex [split [string trim $output] \n] end]"
}

# tables of checks/lag_table.tcl from run logs of the lag bench written here
proc lag_log_lines {offset} {
    set lines {}
    foreach point {0 1} {
        lappend lines "lag: point $point"
        foreach name {lag_ibias_ua lag_loop_mhz lag_deg lag_gm1_deg lag_gm2_deg lag_lone_deg fz_lone_mhz
            lag_predicted_deg lag_tails_deg lag_folding_deg lag_mirror_deg lag_output_deg lag_rest_deg
            triode_least_mv cap_i_ff cap_q_ff} {
            lappend lines "$name = [expr {$offset + $point}]"
        }
        foreach device {xt1 xt2 xa1 xa2 xb1 xb2 xm1 xm2 xq1 xq2 xc1 xc2 xs1 xs2} {
            lappend lines "device_lag_gm1_$device = 1.25" "device_lag_gm2_$device = 2.5"
            lappend lines "triode_gm1_$device = [expr {100 + $offset}]" "triode_gm2_$device = [expr {100 - $offset}]"
        }
        foreach ota {1 2} {
            foreach pole {sa sb fa fb x y1 y2} {
                lappend lines "node_cap_gm$ota$pole = 10" "node_lag_gm$ota$pole = 0.5" "node_cut_gm$ota$pole = 0.25"
            }
        }
        foreach load {mim limiter gm1 gm2 gm3 gm4 hold load parts} {
            lappend lines "cap_i_${load}_ff = 7"
        }
        foreach load {mim gm1 gm2 hold load parts} {
            lappend lines "cap_q_${load}_ff = 8"
        }
        lappend lines "lag: least margin from triode in gm2 xs2"
    }
    return $lines
}

proc lag_table_case {name {change {}}} {
    set runs [file join $::work $name]
    set offset 0
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        file mkdir [file join $runs ${corner}_cload_50f]
        set lines [lag_log_lines [incr offset 10]]
        if {$change ne ""} {
            set lines [apply $change $corner $lines]
        }
        spit [file join $runs ${corner}_cload_50f run.log] [join $lines \n]\n
    }
    set out [file join $::work $name.rst]
    file delete $out
    lassign [run tclsh checks/lag_table.tcl $runs $out] status output
    return [list $status $output $out]
}

# the triode table takes the lesser of gm1 and gm2, which is gm2 at tt (10 below
# 100) and gm1 at ff_hot (offset 50: gm1 150, gm2 50, so gm2 again) and is checked
# both ways by a corner where gm1 is the lesser
test lag_table_known_answer {
    lassign [lag_table_case lag_table_known {{corner lines} {
        if {$corner eq "ss_hot"} {
            set lines [lmap line $lines {regsub {^(triode_gm1_xa1) = .*$} $line {\1 = 3}}]
        }
        return $lines
    }}] status output out
    check {$status == 0} "lag_table.tcl failed: $output"
    set text [slurp $out]
    check {[string match "*generated by checks/lag_table.tcl*" $text]} "no generated-by line"
    check {[regexp {\* - ibias \(uA\)\n     - 10.000\n     - 20.000\n     - 30.000\n     - 40.000\n     - 50.000} $text]} \
        "the ibias row does not read 10 to 50 over the corners"
    check {[regexp {\* - A1\n     - 3.75\n} $text]} "the device share of A1 is not gm1 and gm2 together"
    check {[regexp {\* - A1\n     - 90.0\n     - 80.0\n     - 3.0\n     - 60.0\n     - 50.0} $text]} \
        "the triode margin of A1 does not take the lesser of gm1 and gm2 in both orders"
    check {[regexp {\* - sa\n     - 10.0 fF, 1.00 \(0.50\) deg} $text]} "the pole row does not add both transconductors"
}

test lag_table_refuses_bad_logs {
    lassign [lag_table_case lag_table_missing {{corner lines} {
        if {$corner eq "ff_cold"} {
            return {}
        }
        return $lines
    }}] status output
    check {$status != 0 && [string match "*printed 0 times*" $output]} "an empty ff_cold log was accepted: $output"
    lassign [lag_table_case lag_table_once {{corner lines} {
        return [lrange $lines 0 [expr {[llength $lines] / 2 - 1}]]
    }}] status output
    check {$status != 0 && [string match "*printed 1 times, not twice*" $output]} "a log of one point was accepted: $output"
    lassign [lag_table_case lag_table_garbled {{corner lines} {
        return [lmap line $lines {regsub {^lag_deg = .*$} $line {lag_deg = 5.3deg}}]
    }}] status output
    check {$status != 0 && [string match "*is not a number*" $output]} "a garbled figure was accepted: $output"
    set runs [file join $::work lag_table_none]
    file delete -force $runs
    lassign [run tclsh checks/lag_table.tcl $runs [file join $::work lag_table_none.rst]] status output
    check {$status != 0 && [string match "*is missing*" $output]} "a missing run folder was accepted: $output"
}

# the growth rate of a small start, bench/qosc/growth.inc, on a growing sine

# out_i = 0.5 + a0 exp(sigma t) sin(omega t + pi / 4), which starts off the level;
# whole half-cycle k spans omega t + pi / 4 = (k + 1) pi to (k + 2) pi and peaks at
# theta = pi / 2 + atan(sigma / omega) into it, at a0 exp(sigma t_k) / sqrt(1 + (sigma /
# omega)^2); a0 puts peak k at the value given
proc growth_a0 {sigma k peak} {
    set omega [expr {2 * 3.141592653589793 * 20e6}]
    set t [expr {(($k + 1) * 3.141592653589793 + 3.141592653589793 / 4 + atan($sigma / $omega)) / $omega}]
    return [expr {$peak * sqrt(1 + pow($sigma / $omega, 2)) / exp($sigma * $t)}]
}

proc growth_deck {name a0 sigma {case {}} {source 1}} {
    set line [expr {$source ? "Bi out_i 0 V = 0.5 + $a0 * exp($sigma * time) * sin(2 * 3.141592653589793 * 20e6 * time + 3.141592653589793 / 4)" : ""}]
    return [measure_deck growth_sine $name [list @I_SOURCE@ $line @CASE@ $case @A0@ $a0 @SIGMA@ $sigma]]
}

# the ceiling is 40 mV: peak 3 at 39.8 mV leaves four peaks to fit, at 40.2 mV three,
# fewer than the four that the script asks for
test growth_ceiling_and_count {
    foreach {peak used} {0.0398 4 0.0402 3} {
        set name growth_peak_[expr {round($peak * 10000)}]
        lassign [growth_deck $name [growth_a0 5e6 3 $peak] 5e6] output found
        if {$used == 4} {
            check {[string first "growth_ok is 1" $output] >= 0} "$name: no growth rate with peak 3 at $peak V"
            check {[figure $found growth_peaks $name] == 4} "$name: growth_peaks = [dict get $found growth_peaks], expected 4"
            set rate [figure $found growth_rate $name]
            check {[near_pct $rate 5e6 0.2]} "$name: growth_rate = $rate, expected 5e6 /s"
            set mhz [figure $found growth_mhz $name]
            check {[near_pct $mhz 20 0.2]} "$name: growth_mhz = $mhz, expected 20"
        } else {
            check {[string first "growth_ok is 0" $output] >= 0} "$name: a growth rate from three peaks"
            check {[regexp -line {^growth: 3 half-cycle peaks under the ceiling of 0.04 V, fewer than 4$} $output]} \
                "$name: no word on the three peaks"
            check {![dict exists $found growth_rate]} "$name: [printed $found growth_rate]"
        }
    }
}

# a decaying start keeps its sign; 30 mV lies under the ceiling throughout
test growth_decaying_known_answer {
    lassign [growth_deck growth_decaying 0.03 -3e6] output found
    set rate [figure $found growth_rate growth_decaying]
    check {[near_pct $rate -3e6 0.5]} "growth_rate = $rate, expected -3e6 /s"
    check {[figure $found growth_peaks growth_decaying] >= 30} "only [dict get $found growth_peaks] peaks of a 1 us run fitted"
}

# a start within 1 mV of the level throughout is no start: 1.1 mV of constant
# amplitude is fitted (a rate of zero), 0.9 mV is not
test growth_swing_floor {
    foreach {a0 fitted} {0.0011 1 0.0009 0} {
        set name growth_swing_[expr {round($a0 * 1e4)}]
        lassign [growth_deck $name $a0 0] output found
        check {![regexp -nocase -line {^\s*error} $output]} "$name: an error line"
        if {$fitted} {
            set rate [figure $found growth_rate $name]
            check {abs($rate) < 1e4} "$name: growth_rate = $rate, expected 0"
        } else {
            check {![dict exists $found growth_rate]} "$name: [printed $found growth_rate]"
            check {[regexp -line {^growth: out_i keeps within 1 mV of growth_level throughout the run$} $output]} \
                "$name: no word on the swing under 1 mV"
        }
    }
}

test growth_refuses_bad_input {
    foreach {case deck_case source message} {
        missing_i {} 0 {no v\(out_i\) in the current plot}
        no_ceiling {unset growth_ceiling} 1 {growth_ceiling is not set}
        no_level {unset growth_level} 1 {growth_level is not set}
        no_run {op} 1 {no run of 10 points or more in the current plot}
        garbled_level {set growth_level = abc} 1 {growth_level abc is not a number}
        vector_level {set growth_level = out_q} 1 {growth_level out_q is not a number}
        garbled_ceiling {set growth_ceiling = abc} 1 {growth_ceiling abc is not a number above 0}
        zero_ceiling {set growth_ceiling = 0} 1 {growth_ceiling 0 is not a number above 0}
    } {
        set name growth_refuses_$case
        lassign [growth_deck $name 0.01 5e6 $deck_case $source] output found
        check {[regexp -line "^error: growth.inc: $message\$" $output]} "$case: no line 'error: growth.inc: $message'"
        check {[string first "growth_ok is 0" $output] >= 0} "$case: growth_ok is not 0"
        check {![dict exists $found growth_rate]} "$case: [printed $found growth_rate]"
    }
}

# a call that fails after one that fitted, in the same session: no figure and
# exactly one line of reason; on_level holds the upper half-cycles exactly at
# growth_level, so their peaks are 0 V
test growth_failed_step {
    set rerun "reset\ntran 0.05n 1u 0 0.05n"
    foreach {case control message} [list \
        missing_i "linearize out_q" {error: growth.inc: no v\(out_i\) in the current plot} \
        flat "alterparam amplitude = 0\n$rerun" {growth: out_i keeps within 1 mV of growth_level throughout the run} \
        few_periods "alterparam frequency = 1.5e6\n$rerun" {growth: 2 whole half-cycles in the run, fewer than 5} \
        on_level "let out_i = 0.5 + (out_i lt 0.5) * (out_i - 0.5)" \
            {growth: 12 of the fitted half-cycle peaks lie on growth_level, where the logarithm fails} \
    ] {
        failed_step growth growth_ok $case $control $message
    }
}

# the loop's tuning ends, its sleep current and the compared rows, on stand-ins

proc tune_case {name values {deck_map {}}} {
    set cell [cell_file $name qosc_ideal $values]
    lassign [bench_case bench/qosc/tune.sp $name {cload=50f} [list $cell] $deck_map] status output
    return [list $status [figures $output] $output]
}

# the stand-in gives 20 MHz x 1 pF / 1.05 pF at 7 uA and goes as ibias^0.8: at the
# sweep's two ends 20 / 1.05 (ibias / 7 uA)^0.8
test tune_known_answer {
    lassign [tune_case tune_known {@FMHZ@ 20 @IBIAS20@ 7e-6 @POWER@ 0.8 @DRIFT@ 1 @EPSILON@ 0.1}] status found output
    check {$status == 0} "tune.sp failed: [lindex [split $output \n] end]"
    foreach end {low high} {
        set current [sweep_param ibias_${end}_ua]
        set expected [expr {20 / 1.05 * pow($current / 7.0, 0.8)}]
        set value [figure $found f_${end}_mhz tune_known]
        check {[near_pct $value $expected 1]} "f_${end}_mhz = $value at $current uA, expected $expected"
        set periods [figure $found ${end}_periods tune_known]
        set startup [figure $found ${end}_startup_us tune_known]
        set length [expr {$end eq "low" ? 6.0 : 1.5}]
        set counted [expr {($length - 0.01 - $startup) * $value}]
        check {[near_pct $periods $counted 0.5]} "${end}_periods = $periods, expected $counted from the run's length, start-up and frequency"
    }
}

# 20 periods after settling: at the bottom end the stand-in of 10.4 MHz at 7 uA runs
# at 3.92 MHz, settles at about 0.74 us and runs about 20.6 periods; at 9.95 MHz it
# runs at 3.75 MHz and about 19.6 periods; the first prints f_low_mhz, the second does not
test tune_twenty_periods {
    foreach {fmhz printed} {10.4 1 9.95 0} {
        set name tune_periods_[string map {. p} $fmhz]
        lassign [tune_case $name [list @FMHZ@ $fmhz @IBIAS20@ 7e-6 @POWER@ 0.8 @DRIFT@ 1 @EPSILON@ 0.1]] status found output
        check {$status == 0} "$name: tune.sp failed: [lindex [split $output \n] end]"
        set periods [figure $found low_periods $name]
        if {$printed} {
            check {$periods >= 20 && $periods < 21.5} "$name: low_periods = $periods, not just over 20"
            figure $found f_low_mhz $name
        } else {
            check {$periods < 20 && $periods > 18.5} "$name: low_periods = $periods, not just under 20"
            check {![dict exists $found f_low_mhz]} "$name: [printed $found f_low_mhz] after $periods periods"
            check {[string match "*fewer than 20: no figure*" $output]} "$name: no word on the short run"
        }
        figure $found f_high_mhz $name
    }
}

# the stand-in of the predict bench with a loss on out_i rests at its equilibrium
test tune_prints_nothing_unsustained {
    set cell [cell_file tune_decaying qosc_lag {@GM1@ 100u @GM2@ 150u @TAU1@ 0.5n @TAU2@ 0.3n @CI@ 1p @CQ@ 1.5p @GI@ 8u @GQ@ 1u}]
    lassign [bench_case bench/qosc/tune.sp tune_decaying {cload=50f} [list $cell]] status output
    set found [figures $output]
    check {$status == 0} "tune.sp failed: [lindex [split $output \n] end]"
    foreach name {f_low_mhz f_high_mhz} {
        check {![dict exists $found $name]} "[printed $found $name] although the loop decays"
    }
    check {[regexp -all {gives no sustained oscillation: no figure} $output] == 2} "no word on the two decaying ends"

    # the stand-in of run20 with a negative excess runs away from its start at
    # vdd, and ngspice's waveform flips at the time step
    lassign [tune_case tune_runaway {@FMHZ@ 20 @IBIAS20@ 7e-6 @POWER@ 0.8 @DRIFT@ 1 @EPSILON@ -0.05}] status found output
    check {$status == 0} "tune.sp failed on the runaway stand-in: [lindex [split $output \n] end]"
    foreach name {f_low_mhz f_high_mhz} {
        check {![dict exists $found $name]} "[printed $found $name] for a waveform of the solver's time step"
    }
}

test tune_refuses_missing_sweep {
    lassign [tune_case tune_no_top {@FMHZ@ 20 @IBIAS20@ 7e-6 @POWER@ 0.8 @DRIFT@ 1 @EPSILON@ 0.1} \
        [list "{ibias_high_ua}" "{ibias_top_ua}"]] status found output
    check {![dict exists $found f_high_mhz] && ![dict exists $found f_low_mhz]} \
        "without the sweep's top the bench printed [printed $found f_low_mhz], [printed $found f_high_mhz]"
    check {$status != 0 || [regexp -nocase {error} $output]} "no error without the sweep's top"
}

# 1.2 V across 6 and 8 Mohm, with the three 1 Gohm paths from vdd at 1.2 V or
# near it
test sleep_known_answer {
    foreach {r expected} {6meg 200 8meg 150} {
        set cell [cell_file sleep_$r qosc_leak [list @R@ $r]]
        lassign [bench_case bench/qosc/sleep.sp sleep_$r {cload=50f} [list $cell]] status output
        check {$status == 0} "sleep.sp failed: [lindex [split $output \n] end]"
        set value [figure [figures $output] sleep_na sleep_$r]
        check {[near_pct $value $expected 1]} "$r: sleep_na = $value, expected $expected"
    }
}

proc predict_case {name values} {
    set defaults {@GM1@ 100u @GM2@ 150u @TAU1@ 0.5n @TAU2@ 0.3n @CI@ 1p @CQ@ 1.5p @GI@ -8u @GQ@ 1u}
    set cell [cell_file $name qosc_lag [dict merge $defaults $values]]
    lassign [bench_case bench/qosc/predict.sp $name {cload=50f} [list $cell]] status output
    check {$status == 0} "$name: predict.sp failed: [lindex [split $output \n] end]"
    return [list [figures $output] $output]
}

# with the bench's 50 fF on each node: Omega^2 = 100 uS x 150 uS / (1.05 pF x 1.55 pF),
# 15.279 MHz; the lags are atan(Omega tau); eq. (8) for the two nodes gives
# (Omega^2 (0.5 + 0.3) ns + 8 uS / 1.05 pF - 1 uS / 1.55 pF) / 2 = 7.174 /us
test predict_known_answer {
    lassign [predict_case predict_known {}] found output
    set omega [expr {sqrt(100e-6 * 150e-6 / (1.05e-12 * 1.55e-12))}]
    set shift [expr {($omega * $omega * 0.8e-9 + 8e-6 / 1.05e-12 - 1e-6 / 1.55e-12) / 2 * 1e-6}]
    foreach {name expected percent} [list \
        predict_gm1_us 100 0.5 predict_gm2_us 150 0.5 predict_ci_ff 1050 0.5 predict_cq_ff 1550 0.5 \
        predict_gi_us -8 0.5 predict_gq_us 1 0.5 \
        predict_lag1_deg [expr {atan($omega * 0.5e-9) * 180 / 3.141592653589793}] 0.5 \
        predict_lag2_deg [expr {atan($omega * 0.3e-9) * 180 / 3.141592653589793}] 0.5 \
        f_pred_mhz [expr {$omega / (2e6 * 3.141592653589793)}] 0.2 \
        shift_pred_per_us $shift 0.5 \
        shift_tran_per_us $shift 3 \
        f_small_mhz [expr {$omega / (2e6 * 3.141592653589793)}] 1 \
        f_tran_mhz [expr {$omega / (2e6 * 3.141592653589793)}] 2 \
    ] {
        set value [figure $found $name predict_known]
        check {[near_pct $value $expected $percent]} "$name = $value, expected $expected within $percent %"
    }
    check {[figure $found shift_error_pct predict_known] < 3} "shift_error_pct = [dict get $found shift_error_pct]"
    check {[figure $found freq_error_pct predict_known] < 2} "freq_error_pct = [dict get $found freq_error_pct]"
}

# with 8 uS of loss on out_i the loop decays at (7.373 - 7.619 - 0.645) / 2 = -0.446 /us:
# the sign stays, and there is no oscillation to compare a frequency with
test predict_decaying {
    lassign [predict_case predict_decaying {@GI@ 8u}] found output
    set pred [figure $found shift_pred_per_us predict_decaying]
    set tran [figure $found shift_tran_per_us predict_decaying]
    check {[near_pct $pred -0.4455 1]} "shift_pred_per_us = $pred, expected -0.4455"
    check {[near_pct $tran -0.4455 10]} "shift_tran_per_us = $tran, expected -0.4455"
    check {![dict exists $found freq_error_pct]} "[printed $found freq_error_pct] for a decaying loop"
    check {[string match "*grows into no sustained oscillation*" $output]} "no word on the missing oscillation"
}

# the crossings table from kept run outputs: corner "past" has every binding figure
# of run20 and tune just past its limit, "inside" just inside or on it, and
# "garbled" a figure that does not read, two missing and no trim
proc crossings_table {name args} {
    set out [file join $::work $name.rst]
    lassign [run tclsh bench/qosc/crossings.tcl $out --corners tests/cases/crossings/corners.toml {*}$args] status output
    return [list $status $output $out]
}

proc crossings_cells {path row} {
    set lines [split [slurp $path] \n]
    set at [lsearch -exact $lines "   * - $row"]
    check {$at >= 0} "$path has no row $row"
    return [lmap line [lrange $lines [expr {$at + 2}] [expr {$at + 4}]] {regsub {^\s*- } $line ""}]
}

test crossings_table_limits {
    lassign [crossings_table crossings_limits --from tests/cases/crossings] status output out
    check {$status == 0} "crossings.tcl failed: $output"
    foreach {row past inside garbled} {
        tuning_low {10.01 (missed)} 9.99 {no figure (missed)}
        tuning_high {39.99 (missed)} 40 45
        quadrature {3.01 (missed)} 3 1
        thd_i {3.01 (missed)} 2.99 {no figure (missed)}
        thd_q {3.01 (missed)} 2.99 1
        startup {1.01 (missed)} 0.99 {no figure (missed)}
        active_current {300.1 (missed)} 299.9 200
        trim_ibias_ua 9.5 8.5 none
    } {
        set cells [crossings_cells $out $row]
        check {$cells eq [list $past $inside $garbled]} "$row: '[join $cells {', '}]', expected '$past', '$inside', '$garbled'"
    }
    check {[regexp -all -line {^missed: } $output] == 10} "[regexp -all -line {^missed: } $output] misses printed, expected 10"
}

test crossings_table_refuses_missing_output {
    set folder [file join $::work crossings_partial]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob tests/cases/crossings/*.log] {
        if {[file tail $path] ne "inside.tune.log"} {
            file copy $path $folder
        }
    }
    lassign [crossings_table crossings_partial --from $folder] status output out
    check {$status != 0} "crossings.tcl passed without inside.tune.log"
    check {[string match "*inside.tune.log: no such run output*" $output]} "no word on the missing output: $output"
    lassign [crossings_table crossings_no_corners --from tests/cases/crossings --corners tests/cases/no_such_corners.toml] status output
    check {$status != 0 && [string match "*no such corners file*" $output]} "a missing corners file: $output"
}

# sample deviation of the excess by block

test excess_groups_delvto_is_threshold {
    lassign [run tclsh bench/run.tcl tests/cases/delvto_shift.sp tt] status output
    check {$status == 0} "delvto_shift.sp failed: $output"
    set found [figures $output]
    foreach name {n_read_mv p_read_mv n_ratio p_ratio} {
        check {[dict exists $found $name]} "delvto_shift.sp printed no $name"
    }
    check {[near [dict get $found n_read_mv] 10 1e-6] && [near [dict get $found p_read_mv] 10 1e-6]} \
        "delvto read back as [dict get $found n_read_mv] and [dict get $found p_read_mv] mV, not 10"
    # positive delvto raises the nfet's threshold and lowers the pfet's magnitude
    check {[near [dict get $found n_ratio] 1 0.1]} "nfet: delvto moved the current [dict get $found n_ratio] times as much as the gate"
    check {[dict get $found p_ratio] > 0.7 && [dict get $found p_ratio] < 1.1} \
        "pfet: delvto moved the current [dict get $found p_ratio] times as much as the gate"
}

proc excess_groups_sum {groups {values values} args} {
    set folder tests/cases/excess_groups
    return [run tclsh checks/excess_groups_sum.tcl $folder/$groups.csv $folder/$values.csv {*}$args]
}

test excess_groups_sum_known_answer {
    lassign [excess_groups_sum groups] status output
    check {$status == 0} "the known case failed: $output"
    foreach line {
        "bottom: root-sum-square 0.0500 against 0.0500 of 11 samples, ratio 1.000, band 0.579 to 1.728: pass"
        "20mhz: root-sum-square 0.0200 against 0.0200 of 11 samples, ratio 1.000, band 0.579 to 1.728: pass"
    } {
        check {[string first $line $output] >= 0} "expected '$line' in: $output"
    }
}

test excess_groups_sum_band_edges {
    foreach {case expected} {
        groups_low_past 1 groups_low_inside 0 groups_high_past 1 groups_high_inside 0
    } {
        lassign [excess_groups_sum $case] status output
        check {$status == $expected} "$case: exit $status, expected $expected: $output"
    }
    lassign [excess_groups_sum groups_low_past] status output
    check {[string match "*bottom: root-sum-square 0.0287 against 0.0500 * ratio 0.574, * FAIL*" $output]} \
        "the low edge: $output"
    lassign [excess_groups_sum groups_high_past] status output
    check {[string match "*20mhz: root-sum-square 0.0347 against 0.0200 * ratio 1.735, * FAIL*" $output]} \
        "the high edge: $output"
}

test excess_groups_sum_largest_either_order {
    foreach {case largest} {groups gm3 groups_reversed gm1} {
        lassign [excess_groups_sum $case] status output
        check {$status == 0} "$case failed: $output"
        foreach point {bottom 20mhz} {
            check {[regexp -line "^$point: largest group $largest," $output]} "$case: $largest not named at $point: $output"
        }
    }
}

test excess_groups_sum_refuses_bad_input {
    set table [file join $::work excess_groups.rst]
    foreach {groups values message} {
        no_such_groups values "no such file"
        groups_garbled values "is not a number"
        groups_no_sigma values "no column sigma"
        groups_other_design values "signoff's loop_excess at tt is 0.14"
        groups no_such_values "no such file"
        groups values_garbled "is not a number"
        groups values_no_where "no column where"
        groups values_short "has 2 values of loop_excess_mc, not 3"
    } {
        lassign [excess_groups_sum $groups $values --table $table] status output
        check {$status != 0} "$groups with $values: accepted"
        check {[string first $message $output] >= 0} "$groups with $values: expected '$message', got '$output'"
        check {![file exists $table] && ![file exists $table.part]} "$groups with $values: a table was written"
    }
}

test excess_groups_sum_table {
    set table [file join $::work excess_groups_table.rst]
    lassign [excess_groups_sum groups values --table $table] status output
    check {$status == 0} "the known case failed: $output"
    set text [slurp $table]
    check {[string first "excess_groups.tcl on 0123abc" $text] >= 0} "the table does not name its run"
    foreach cells {
        {   * - gm3
     - 0.0400 (64 %)
     - 0.0450
     - 0.0160 (64 %)
     - 0.0170}
        {   * - First order only
     - 0.0461}
        {   * - Ratio (band)
     - 1.000 (0.579 to 1.728), pass}
        {     - xgm3_2.xa1
     - 12.70 mV
     - -0.0265
     - +0.0004}
        {     - xgm3_*.xs1 (2)
     - 5.26 mV
     - -0.0100
     - -0.0049}
    } {
        check {[string first $cells $text] >= 0} "expected '$cells' in the table"
    }
    # the leading devices by size of their move, either sign, and units that
    # differ stay apart
    check {[string first "xgm1.xb2" $text] < [string first "xgm1.xa1" $text]} "xgm1.xb2 (+0.0224) not ahead of xgm1.xa1 (-0.0200)"
    check {[string first "xgm3_1.xa1" $text] >= 0 && [string first "xgm3_*.xa1" $text] < 0} "xgm3_1.xa1 and xgm3_2.xa1 differ and were merged"
}

test excess_groups_driver_refuses_arguments {
    set samples [file join $::work excess_samples]
    for {set sample 1} {$sample <= 10} {incr sample} {
        file mkdir [file join $samples tt_sample_$sample]
    }
    foreach {arguments message} [list \
        {} "usage:" \
        [list $samples draws=3] "draws=3: at least 10" \
        [list $samples seed=x] "is not draws=N" \
        [list $samples mc=GM1] "is not draws=N" \
        [list tests/cases/excess_groups] "0 run folders of samples" \
        [list $samples mc=nosuch] "mc=nosuch: no such group (gm1, gm2, gm3, gm4, limiter, vcm, bias, hold, mim)"] {
        lassign [run tclsh bench/qosc/excess_groups.tcl {*}$arguments] status output
        check {$status != 0} "'$arguments': accepted"
        check {[string first $message $output] >= 0} "'$arguments': expected '$message', got '$output'"
    }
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
