# tclsh bench/qosc/excess_groups.tcl SAMPLES_DIR [OUT_DIR] [draws=N] [seed=N] [mc=GROUP,...]
# the sample deviation of the loop's excess at tt by block, from
# bench/qosc/excess_groups.sp and the kit's draws in signoff's run folders of the
# excess bench (SAMPLES_DIR, build/signoff/qosc/spec/excess); writes CSV files and
# run.txt into OUT_DIR (build/excess_groups)

proc stop {message} {
    puts stderr "excess_groups.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        stop "$path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

set out build/excess_groups
set samples_dir ""
set draws 40
set seed 1
set mc_groups {}
set positional {}
foreach argument $argv {
    if {[regexp {^draws=([0-9]+)$} $argument -> draws]} {
        if {$draws < 10} {
            stop "draws=$draws: at least 10"
        }
    } elseif {[regexp {^seed=([0-9]+)$} $argument -> seed]} {
    } elseif {[regexp {^mc=([a-z0-9,]+)$} $argument -> list]} {
        set mc_groups [split $list ,]
    } elseif {![string match *=* $argument]} {
        lappend positional $argument
    } else {
        stop "'$argument' is not draws=N, seed=N or mc=GROUP,..."
    }
}
if {[llength $positional] < 1 || [llength $positional] > 2} {
    stop "usage: tclsh bench/qosc/excess_groups.tcl SAMPLES_DIR \[OUT_DIR\] \[draws=N\] \[seed=N\] \[mc=GROUP,...\]"
}
lassign $positional samples_dir given_out
if {$given_out ne ""} {
    set out $given_out
}
set sample_folders [lsort -dictionary [glob -nocomplain -type d [file join $samples_dir *_sample_*]]]
if {[llength $sample_folders] < 10} {
    stop "$samples_dir: [llength $sample_folders] run folders of samples, at least 10 needed (run signoff first)"
}
if {![info exists ::env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}

# kit mismatch terms

set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
set global_text [slurp [file join $combined models_global.spice]]
proc kit_constant {name} {
    if {![regexp "\\+\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $::global_text -> value]} {
        stop "models_global.spice gives no $name"
    }
    return $value
}
set slope(nfet) [kit_constant sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt]
set slope(pfet) [kit_constant sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt]
set slope(mim) [kit_constant sw_mm_cmim]
set slope(res) [kit_constant sw_mm_sky130_fd_pr__res_xhigh_po]
if {![regexp {sw_cap_mim_dw\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)} [slurp [file join $combined parameters_cap_nom.spice]] -> mim_dw]} {
    stop "parameters_cap_nom.spice gives no sw_cap_mim_dw"
}
set mim_dw [expr {$mim_dw * 1e6}]

# the bench moves delvto alone, so the transistor models must hold no other
# live mismatch term
set fet_text [slurp [file join $combined models_fet.spice]]
foreach type {nfet pfet} {
    set model sky130_fd_pr__${type}_01v8_lvt
    if {![regexp -indices "\n\\.subckt\\s+$model\\s" $fet_text at]} {
        stop "models_fet.spice has no subcircuit $model"
    }
    set start [lindex $at 1]
    set body [string range $fet_text $start [string first "\n.model" $fet_text $start]]
    set live [lsearch -all -inline -regexp [split $body \n] {^[^*].*MC_MM_SWITCH}]
    if {[llength $live] != 1 || ![regexp "^\\+\\s*delvto\\s*=.*sw_mm_vth0_$model\\*mismatch_factor\\*MC_MM_SWITCH\\*AGAUSS\\(0,1.0,1\\)/sqrt\\(l\\*w\\*mult\\)" [lindex $live 0]]} {
        stop "$model: mismatch is not a lone delvto term of slope/sqrt(l*w*mult)"
    }
}

# flattened mismatch terms of the oscillator under Xdut

set cells {qosc ota ota_unit bias vcm limiter}
foreach cell $cells {
    set path build/netlist/$cell.spice
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    if {![regexp -nocase "^\\.subckt $cell " [lindex $lines 0]]} {
        stop "$path does not begin with .subckt $cell"
    }
    set instances($cell) [lsearch -all -inline -regexp $lines {^[Xx]}]
}

proc parameter {line name {default ""}} {
    if {![regexp -nocase "\\s$name=(\[-+0-9.eE\]+)(\\s|$)" $line -> value]} {
        if {$default ne ""} {
            return $default
        }
        stop "no $name= in '$line'"
    }
    return $value
}

set groups {
    {^xgm1$} gm1
    {^xgm2$} gm2
    {^xgm3_[0-9]+$} gm3
    {^xgm4_[0-9]+$} gm4
    {^xlim$} limiter
    {^xvcm$} vcm
    {^xbias$} bias
    {^xh[iq]$} hold
    {^xc[12]$} mim
}

# each element: group, path below xdut, kind, sigma (V, or a fraction)
set elements {}
proc flatten {cell prefix group} {
    foreach line $::instances($cell) {
        set name [string tolower [lindex $line 0]]
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set here $group
        if {$prefix eq ""} {
            set here ""
            foreach {pattern block} $::groups {
                if {[regexp $pattern $name]} {
                    set here $block
                }
            }
            if {$here eq ""} {
                stop "$name of qosc belongs to no group"
            }
        }
        set model ""
        foreach word $line {
            if {[string match sky130_fd_pr__* $word] || [info exists ::instances($word)]} {
                set model $word
            }
        }
        if {[info exists ::instances($model)]} {
            flatten $model $path $here
            continue
        }
        set mult [expr {[parameter $line mult 1] * [parameter $line m 1]}]
        switch -- $model {
            sky130_fd_pr__nfet_01v8_lvt - sky130_fd_pr__pfet_01v8_lvt {
                set type [string range $model 14 17]
                set area [expr {[parameter $line L] * [parameter $line W] * $mult}]
                lappend ::elements [list $here $path $type [expr {$::slope($type) / sqrt($area)}]]
            }
            sky130_fd_pr__res_xhigh_po_0p35 {
                set area [expr {0.35 * [parameter $line L] * $mult}]
                lappend ::elements [list $here $path res [expr {$::slope(res) / sqrt($area)}]]
            }
            sky130_fd_pr__cap_mim_m3_1 {
                set area [expr {([parameter $line W] + $::mim_dw) * ([parameter $line L] + $::mim_dw) * $mult}]
                lappend ::elements [list $here $path mim [expr {$::slope(mim) / sqrt($area)}]]
            }
            default {
                stop "$path: no mismatch term known for '$model'"
            }
        }
    }
}
flatten qosc "" ""
set group_names {}
foreach {pattern name} $groups {
    if {$name ni $group_names && [lsearch -index 0 $elements $name] >= 0} {
        lappend group_names $name
    }
}
foreach name $mc_groups {
    if {$name ni $group_names} {
        stop "mc=$name: no such group ([join $group_names {, }])"
    }
}

# the value that a term moves, and its size at the present point; a resistor
# body is moved by a current across it, -sigma times its own current, which
# is the change of current that a relative change of sigma would make
proc reference {element} {
    lassign $element group path kind sigma
    switch -- $kind {
        nfet - pfet {return "@m.xdut.$path.msky130_fd_pr__${kind}_01v8_lvt\[delvto\]"}
        mim {return "@c.xdut.$path.c1\[capacitance\]"}
        res {return "@[source_name $path]\[dc\]"}
    }
}

proc step_expression {element} {
    lassign $element group path kind sigma
    switch -- $kind {
        nfet - pfet {return $sigma}
        mim {return "$sigma * @c.xdut.$path.c1\[capacitance\]"}
        res {return "-$sigma * @b.xdut.$path.x0.brbody\[i\]"}
    }
}

proc source_name {path} {
    return "iexcess_[string map {. _} $path]"
}

set sources {}
foreach element $elements {
    lassign $element group path kind
    if {$kind eq "res"} {
        lappend sources "[source_name $path] xdut.$path.x0.t1 xdut.$path.x0.t2 dc 0"
    }
}

# the size of every term, read at each point before any is moved
proc header {indices} {
    set lines {*ng_script}
    foreach index $indices {
        set element [lindex $::elements $index]
        lappend lines "let value = [reference $element]" "set base_$index = \$&value"
        lappend lines "let value = [step_expression $element]" "set step_$index = \$&value"
    }
    return $lines
}

set deck bench/qosc/excess_groups.sp
set netlists [lmap cell $cells {set cell build/netlist/$cell.spice}]

proc run_bench {parameters actions} {
    set work [file join $::root build excess_groups work]
    file mkdir $work
    spit [file join $work elements.spice] "[join $::sources \n]\n"
    spit [file join $work actions.inc] "[join $actions \n]\n"
    set status [catch {exec tclsh bench/run.tcl $::deck tt cload=50f {*}$parameters {*}$::netlists 2>@1} output]
    spit [file join $work output.txt] $output
    if {$status} {
        stop "$::deck failed ([lindex [split [string trim $output] \n] end]), output in $work/output.txt"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            stop "$::deck: ngspice said '$line', output in $work/output.txt"
        }
    }
    return $output
}

proc number {value what} {
    if {![string is double -strict $value]} {
        stop "$what: '$value' is not a number"
    }
    return $value
}

# point -> {ibias epsilon settled}
proc nominals {output} {
    set found {}
    foreach {line point ibias epsilon frequency} [regexp -all -inline -line {^nominal (\S+) (\S+) (\S+) (\S+)$} $output] {
        dict set found $point [list [number $ibias ibias] [number $epsilon "nominal excess"]]
    }
    foreach {line point settled} [regexp -all -inline -line {^settled (\S+) (\S+)$} $output] {
        if {![dict exists $found $point] || [llength [dict get $found $point]] != 2} {
            stop "a settled excess at point $point without one nominal"
        }
        dict lappend found $point [number $settled "settled excess"]
    }
    if {[lsort [dict keys $found]] ne {0 1} || [llength [dict get $found 0]] != 3 || [llength [dict get $found 1]] != 3} {
        stop "the bench printed nominal points '$found', not 0 and 1 each with its settled excess"
    }
    return $found
}

set point_names {bottom 20mhz}

proc deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# excess predicted for draws z (in sigmas) of the terms given, to second order
# in each term alone: dict point -> {linear quadratic}
proc predicted {indices zs} {
    set found {}
    foreach point {0 1} {
        set linear 0.0
        set quadratic 0.0
        foreach index $indices z $zs {
            set linear [expr {$linear + $z * [dict get $::moved $point $index]}]
            set quadratic [expr {$quadratic + $z * $z * [dict get $::curvature $point $index]}]
        }
        dict set found $point [list $linear [expr {$linear + $quadratic}]]
    }
    return $found
}

# sensitivity, one term at a time, one sigma either way

set count [llength $elements]
set all [lsearch -all $elements *]
set actions [header $all]
foreach index $all {
    lappend actions "set element = [reference [lindex $elements $index]]" "set step = \$step_$index" \
        "set tag = $index" "source \$bench_root/bench/qosc/excess_step.inc"
}
set started [clock seconds]
set output [run_bench {} $actions]
set nominal [nominals $output]

set rows {}
set moved {}
set curvature {}
set point 0
set step_lines [regexp -all -inline -line {^step \S+ \S+ \S+ \S+ \S+ \S+$} $output]
if {[llength $step_lines] != 2 * $count} {
    stop "the bench printed [llength $step_lines] steps, expected [expr {2 * $count}]"
}
set previous -1
foreach line $step_lines {
    lassign $line - tag base plus_read minus_read epsilon_plus epsilon_minus
    if {$tag <= $previous} {
        incr point
    }
    set previous $tag
    set element [lindex $elements $tag]
    lassign $element group path kind sigma
    foreach value [list $base $plus_read $minus_read $epsilon_plus $epsilon_minus] {
        number $value "step $tag of $path"
    }
    set step [expr {($plus_read - $minus_read) / 2.0}]
    if {$step == 0 || abs(($plus_read + $minus_read) / 2.0 - $base) > 1e-3 * abs($step)} {
        stop "$path: the term read back as $plus_read and $minus_read about $base, not moved by its step"
    }
    if {$kind in {nfet pfet} && abs($step / $sigma - 1) > 1e-3} {
        stop "$path: moved by $step V, its sigma is $sigma V"
    }
    set settled [lindex [dict get $nominal $point] 2]
    dict set moved $point $tag [expr {($epsilon_plus - $epsilon_minus) / 2.0}]
    dict set curvature $point $tag [expr {($epsilon_plus + $epsilon_minus) / 2.0 - $settled}]
    lappend rows [list [lindex $point_names $point] $group $path $kind [format %.4g $sigma] [format %.4g $step] \
        [format %.6g [dict get $moved $point $tag]] [format %.4g [dict get $curvature $point $tag]]]
}
if {$point != 1} {
    stop "the steps did not cover both points"
}
set sensitivity_seconds [expr {[clock seconds] - $started}]

set lines [list "point,group,element,kind,sigma,step,epsilon_per_sigma,curvature"]
foreach row $rows {
    lappend lines [join $row ,]
}
file mkdir $out
spit [file join $out elements.csv] "[join $lines \n]\n"

# groups: each term adds c^2 + 2 q^2 to the variance for a move of c per sigma
# and a curvature of q per sigma squared, since z and z^2 - 1 of a normal draw
# are uncorrelated and z^2 has a variance of 2

set members {}
set index 0
foreach element $elements {
    dict lappend members [lindex $element 0] $index
    incr index
}
set group_sigma {}
set group_linear {}
set largest {}
foreach point {0 1} {
    set best ""
    foreach name $group_names {
        set linear 0.0
        set second 0.0
        foreach index [dict get $members $name] {
            set linear [expr {$linear + [dict get $moved $point $index] ** 2}]
            set second [expr {$second + 2.0 * [dict get $curvature $point $index] ** 2}]
        }
        dict set group_linear $point $name [expr {sqrt($linear)}]
        dict set group_sigma $point $name [expr {sqrt($linear + $second)}]
        if {$best eq "" || [dict get $group_sigma $point $name] > [dict get $group_sigma $point $best]} {
            set best $name
        }
    }
    lappend largest $best
}

# Monte Carlo of the largest groups with draws of their own; Tcl's rand() is a
# fixed generator, so a seed gives the same draws on every machine

if {[llength $mc_groups] == 0} {
    set mc_groups [lsort -unique $largest]
}
expr {srand($seed)}
proc gauss {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}
set mc_draws {}
foreach name $mc_groups {
    for {set draw 1} {$draw <= $draws} {incr draw} {
        dict set mc_draws $name $draw [lmap index [dict get $members $name] {format %.6f [gauss]}]
    }
}
set actions [header [concat {*}[lmap name $mc_groups {dict get $members $name}]]]
foreach name $mc_groups {
    set indices [dict get $members $name]
    for {set draw 1} {$draw <= $draws} {incr draw} {
        foreach index $indices z [dict get $mc_draws $name $draw] {
            set reference [reference [lindex $elements $index]]
            lappend actions "let value = \$base_$index + ($z) * (\$step_$index)" "alter $reference = \$&value"
        }
        lappend actions "set frequency = \$nominal_frequency" "set passes = ( 1 2 )" \
            "source \$bench_root/bench/qosc/loop_passes.inc" "echo \"sample $name $draw \$&loop_epsilon\"" "destroy all"
        foreach index $indices {
            lappend actions "alter [reference [lindex $elements $index]] = \$base_$index"
        }
    }
}
set started [clock seconds]
set output [run_bench [list mc_seed=$seed] $actions]
set mc_seconds [expr {[clock seconds] - $started}]
set mc_nominal [nominals $output]
foreach point {0 1} {
    if {[lindex [dict get $mc_nominal $point] 1] != [lindex [dict get $nominal $point] 1]} {
        stop "the Monte Carlo run's nominal excess differs from the sensitivity run's"
    }
}

set sample_lines [regexp -all -inline -line {^sample \S+ \S+ \S+$} $output]
set expected [expr {2 * $draws * [llength $mc_groups]}]
if {[llength $sample_lines] != $expected} {
    stop "the bench printed [llength $sample_lines] draws, expected $expected"
}
set simulated {}
set point 0
foreach line $sample_lines {
    lassign $line - name draw epsilon
    if {$name ni $mc_groups || ![string is integer -strict $draw] || $draw < 1 || $draw > $draws} {
        stop "the bench printed '$line'"
    }
    number $epsilon "draw $draw of $name"
    if {[dict exists $simulated $point $name $draw]} {
        incr point
    }
    dict set simulated $point $name $draw $epsilon
}

proc residual {values predictions} {
    set sum 0.0
    foreach value $values prediction $predictions {
        set sum [expr {$sum + ($value - $prediction) ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

set lines [list "point,group,draws,seed,mc_sigma,sigma,linear_sigma,linear_residual,quadratic_residual,mean_shift,predicted_mean_shift"]
set draw_rows [list "point,group,draw,epsilon,linear,quadratic"]
foreach point {0 1} {
    set settled [lindex [dict get $nominal $point] 2]
    foreach name $mc_groups {
        set values {}
        set linear {}
        set quadratic {}
        for {set draw 1} {$draw <= $draws} {incr draw} {
            if {![dict exists $simulated $point $name $draw]} {
                stop "no draw $draw of $name at [lindex $point_names $point]"
            }
            set value [dict get $simulated $point $name $draw]
            lassign [dict get [predicted [dict get $members $name] [dict get $mc_draws $name $draw]] $point] first second
            lappend values $value
            lappend linear [expr {$settled + $first}]
            lappend quadratic [expr {$settled + $second}]
            lappend draw_rows [join [list [lindex $point_names $point] $name $draw [format %.6g $value] \
                [format %.6g [lindex $linear end]] [format %.6g [lindex $quadratic end]]] ,]
        }
        lassign [deviation $values] mean sigma
        set shift 0.0
        foreach index [dict get $members $name] {
            set shift [expr {$shift + [dict get $curvature $point $index]}]
        }
        lappend lines [join [list [lindex $point_names $point] $name $draws $seed [format %.6g $sigma] \
            [format %.6g [dict get $group_sigma $point $name]] [format %.6g [dict get $group_linear $point $name]] \
            [format %.4g [residual $values $linear]] [format %.4g [residual $values $quadratic]] \
            [format %.4g [expr {$mean - $settled}]] [format %.4g $shift]] ,]
    }
}
spit [file join $out mc.csv] "[join $lines \n]\n"
spit [file join $out mc_draws.csv] "[join $draw_rows \n]\n"

# signoff's own samples: each run folder's deck, with a block in front of its
# own that prints every term, gives the kit's draws; the same deck without
# mismatch gives the terms' nominal values

proc probe_block {} {
    set lines {.control op}
    set index 0
    foreach element $::elements {
        lassign $element group path kind
        if {$kind eq "res"} {
            set body xdut.$path.x0
            lappend lines "let value = (v($body.t1) - v($body.t2)) / @b.$body.brbody\[i\]"
        } else {
            lappend lines "let value = [reference $element]"
        }
        lappend lines "echo \"draw $index \$&value\""
        incr index
    }
    lappend lines .endc
    return [join $lines \n]
}

proc run_probe {folder name mismatch} {
    set deck [slurp [file join $folder run.sp]]
    foreach needed {{.param MC_MM_SWITCH=1} {.param mismatch_factor=1}} {
        if {[string first $needed $deck] < 0} {
            stop "[file join $folder run.sp] has no $needed"
        }
    }
    if {!$mismatch} {
        set deck [string map {{.param MC_MM_SWITCH=1} {.param MC_MM_SWITCH=0}} $deck]
    }
    set at [string first "\n.control" $deck]
    if {$at < 0} {
        stop "[file join $folder run.sp] has no control block"
    }
    set deck "[string range $deck 0 $at][probe_block]\n[string range $deck [expr {$at + 1}] end]"
    set work [file join $::root build excess_groups work $name]
    file delete -force $work
    file mkdir $work
    spit [file join $work run.sp] $deck
    file copy [file join $folder cells.spice] [file join $work cells.spice]
    file copy [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $work .spiceinit]
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b run.sp 2>run.stderr} output]
    cd $here
    spit [file join $work output.txt] $output
    if {$status} {
        stop "[file join $folder run.sp] with the probe failed, output in $work"
    }
    foreach line [split [slurp [file join $work run.stderr]] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            stop "[file join $folder run.sp] with the probe: ngspice said '$line'"
        }
    }
    set values {}
    foreach {line index value} [regexp -all -inline -line {^draw (\d+) (\S+)$} $output] {
        dict set values $index [number $value "[file join $folder run.sp], term $index"]
    }
    if {[dict size $values] != [llength $::elements]} {
        stop "[file join $folder run.sp]: [dict size $values] terms printed, [llength $::elements] expected"
    }
    set epsilon [regexp -all -inline -line {^loop_epsilon = (\S+)$} $output]
    if {[llength $epsilon] != 6} {
        stop "[file join $folder run.sp]: [expr {[llength $epsilon] / 2}] excess figures printed, 3 expected"
    }
    return [list $values [lmap {line value} $epsilon {number $value "[file join $folder run.sp], loop_epsilon"}]]
}

set started [clock seconds]
lassign [run_probe [lindex $sample_folders 0] nominal 0] rest rest_epsilon
foreach point {0 1} {
    if {abs([lindex $rest_epsilon $point] - [lindex [dict get $nominal $point] 1]) > 1e-5} {
        stop "signoff's deck without mismatch gives [lindex $rest_epsilon $point] at [lindex $point_names $point], this bench [lindex [dict get $nominal $point] 1]"
    }
}
set attribution {}
set sample_rows [list "point,sample,epsilon,predicted,[join $group_names ,]"]
foreach folder $sample_folders {
    regexp {_sample_(\d+)$} $folder -> sample
    lassign [run_probe $folder sample_$sample 1] values epsilon
    set zs {}
    set index 0
    foreach element $elements {
        lassign $element group path kind sigma
        set drawn [dict get $values $index]
        set nominal_value [dict get $rest $index]
        lappend zs [expr {$kind in {nfet pfet} ? ($drawn - $nominal_value) / $sigma : (double($drawn) / $nominal_value - 1) / $sigma}]
        incr index
    }
    foreach point {0 1} {
        set row [list [lindex $point_names $point] $sample [lindex $epsilon $point]]
        set parts {}
        foreach name $group_names {
            set indices [dict get $members $name]
            lassign [dict get [predicted $indices [lmap index $indices {lindex $zs $index}]] $point] - part
            lappend parts $part
            dict lappend attribution [list $point $name] $part
        }
        set sum [expr {[lindex $rest_epsilon $point] + [tcl::mathop::+ {*}$parts]}]
        dict lappend attribution [list $point predicted] $sum
        dict lappend attribution [list $point simulated] [lindex $epsilon $point]
        lappend sample_rows [join [concat $row [format %.6g $sum] [lmap part $parts {format %.6g $part}]] ,]
    }
}
set samples_seconds [expr {[clock seconds] - $started}]
spit [file join $out samples.csv] "[join $sample_rows \n]\n"

set lines [list "point,ibias_ua,nominal,group,elements,sigma,linear_sigma,sample_sigma"]
foreach point {0 1} {
    lassign [dict get $nominal $point] ibias epsilon
    foreach name [concat $group_names predicted simulated] {
        lassign [deviation [dict get $attribution [list $point $name]]] - spread
        if {$name in $group_names} {
            lappend lines [join [list [lindex $point_names $point] [format %.4g $ibias] [format %.6g $epsilon] $name \
                [llength [dict get $members $name]] [format %.6g [dict get $group_sigma $point $name]] \
                [format %.6g [dict get $group_linear $point $name]] [format %.6g $spread]] ,]
        } else {
            dict set sample_spread $point $name $spread
        }
    }
}
spit [file join $out groups.csv] "[join $lines \n]\n"

set lines [list "point,samples,simulated_sigma,predicted_sigma,residual_rms"]
foreach point {0 1} {
    lappend lines [join [list [lindex $point_names $point] [llength $sample_folders] \
        [format %.6g [dict get $sample_spread $point simulated]] [format %.6g [dict get $sample_spread $point predicted]] \
        [format %.4g [residual [dict get $attribution [list $point simulated]] [dict get $attribution [list $point predicted]]]]] ,]
}
spit [file join $out samples_summary.csv] "[join $lines \n]\n"

if {[catch {exec git describe --always --dirty} commit]} {
    set commit unknown
}
spit [file join $out run.txt] [join [list "commit $commit" "elements $count" "sensitivity_seconds $sensitivity_seconds" \
    "mc_seconds $mc_seconds" "samples_seconds $samples_seconds" "draws $draws" "seed $seed" \
    "samples [llength $sample_folders] from $samples_dir"] \n]\n

puts [slurp [file join $out groups.csv]]
puts [slurp [file join $out mc.csv]]
puts [slurp [file join $out samples_summary.csv]]
