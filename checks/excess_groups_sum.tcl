# tclsh checks/excess_groups_sum.tcl GROUPS.csv VALUES.csv [--table OUT.rst]
# the groups of bench/qosc/excess_groups.tcl summed in quadrature against the
# sample deviation of the loop's excess in signoff's loop_excess_mc, at the
# bottom of the sweep and the 20 MHz bias; with --table it also writes the
# figures, the Monte Carlo check and the leading devices as reStructuredText
package require csv
source [file join [file dirname [info script]] list_table.tcl]

proc stop {message} {
    puts stderr "excess_groups_sum.tcl: $message"
    exit 2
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

proc number {value where} {
    if {![string is double -strict $value]} {
        stop "$where: '$value' is not a number"
    }
    return $value
}

# rows of a CSV file as dicts keyed by its header, which must hold the columns
proc read_csv {path columns} {
    set lines [split [string trim [slurp $path]] \n]
    set header [csv::split [lindex $lines 0]]
    foreach column $columns {
        if {$column ni $header} {
            stop "$path: no column $column in '[lindex $lines 0]'"
        }
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            stop "$path: cannot read '$line'"
        }
        set row {}
        foreach column $header field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        stop "$path: no rows"
    }
    return $rows
}

set table ""
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    if {[lindex $argv $index] eq "--table"} {
        incr index
        if {$index >= [llength $argv]} {
            stop "--table needs a file"
        }
        set table [lindex $argv $index]
    } else {
        lappend positional [lindex $argv $index]
    }
}
if {[llength $positional] != 2} {
    stop "usage: tclsh checks/excess_groups_sum.tcl GROUPS.csv VALUES.csv \[--table OUT.rst\]"
}
lassign $positional groups_path values_path

set points {bottom 20mhz}
set point_index {bottom 0 20mhz 1}

# groups

set group_sigma {}
set nominal {}
set group_order {}
foreach row [read_csv $groups_path {point nominal group sigma}] {
    set point [dict get $row point]
    set group [dict get $row group]
    if {$point ni $points} {
        stop "$groups_path: point '$point' is neither bottom nor 20mhz"
    }
    set sigma [number [dict get $row sigma] "$groups_path, $point $group"]
    if {$sigma < 0} {
        stop "$groups_path: $point $group has a negative sigma"
    }
    if {[dict exists $group_sigma $point $group]} {
        stop "$groups_path: $point $group twice"
    }
    dict set group_sigma $point $group $sigma
    dict set nominal $point [number [dict get $row nominal] "$groups_path, $point nominal"]
    if {$group ni $group_order} {
        lappend group_order $group
    }
}
foreach point $points {
    if {![dict exists $group_sigma $point]} {
        stop "$groups_path: no groups at $point"
    }
}

# signoff's excess per sample and at tt, each place printing the bottom, the
# 20 MHz bias and the top in that order

set samples {}
set typical {}
foreach row [read_csv $values_path {row where value}] {
    set name [dict get $row row]
    set where [dict get $row where]
    if {$name eq "loop_excess_mc"} {
        dict lappend samples $where [number [dict get $row value] "$values_path, $where"]
    } elseif {$name eq "loop_excess" && [lindex $where 0] eq "tt"} {
        lappend typical [number [dict get $row value] "$values_path, $where"]
    }
}
set count [dict size $samples]
if {$count < 10} {
    stop "$values_path: $count samples of loop_excess_mc, at least 10 needed"
}
dict for {where values} $samples {
    if {[llength $values] != 3} {
        stop "$values_path: $where has [llength $values] values of loop_excess_mc, not 3"
    }
}
if {[llength $typical] != 3} {
    stop "$values_path: [llength $typical] values of loop_excess at tt, not 3"
}

# the breakdown must be of the netlists that signoff ran
foreach point $points {
    set expected [lindex $typical [dict get $point_index $point]]
    if {abs([dict get $nominal $point] - $expected) > 1e-4} {
        stop "$groups_path: nominal excess [dict get $nominal $point] at $point, signoff's loop_excess at tt is $expected"
    }
}

# The sample deviation of N samples has a relative standard error of
# 1/sqrt(2(N - 1)), 13 % for 30. The band is two of those, about 95 %, plus 10 %
# for the linearisation, on the logarithm of the ratio so that it treats too
# high and too low alike.
set standard_error [expr {1.0 / sqrt(2.0 * ($count - 1))}]
set allowance [expr {2.0 * $standard_error + 0.10}]
set low [expr {exp(-$allowance)}]
set high [expr {exp($allowance)}]

set failed 0
set results {}
foreach point $points {
    set values [lmap values [dict values $samples] {lindex $values [dict get $point_index $point]}]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set measured [expr {sqrt($sum / ($count - 1))}]

    set total 0.0
    set largest ""
    dict for {group sigma} [dict get $group_sigma $point] {
        set total [expr {$total + $sigma ** 2}]
        if {$largest eq "" || $sigma > [dict get $group_sigma $point $largest]} {
            set largest $group
        }
    }
    set rss [expr {sqrt($total)}]
    if {$measured <= 0 || $rss <= 0} {
        stop "$point: sample deviation $measured and root-sum-square $rss, both must be positive"
    }
    set ratio [expr {$rss / $measured}]
    set verdict [expr {$ratio >= $low && $ratio <= $high ? "pass" : "FAIL"}]
    if {$verdict ne "pass"} {
        set failed 1
    }
    set share [expr {100.0 * [dict get $group_sigma $point $largest] ** 2 / $total}]
    puts [format "%s: root-sum-square %.4f against %.4f of %d samples, ratio %.3f, band %.3f to %.3f: %s" \
        $point $rss $measured $count $ratio $low $high $verdict]
    puts [format "%s: largest group %s, %.4f (%.0f %% of the variance)" \
        $point $largest [dict get $group_sigma $point $largest] $share]
    dict set results $point [list $rss $measured $ratio $verdict $largest $mean]
}

# figures for the reference manual

proc cell {value {digits 4}} {
    return [format %.${digits}f $value]
}

proc signed {value} {
    if {abs($value) < 5e-5} {
        return 0.0000
    }
    return [format %+.4f $value]
}

if {$table ne ""} {
    set folder [file dirname $groups_path]
    set run [slurp [file join $folder run.txt]]
    if {![regexp -line {^commit (\S+)$} $run -> commit] || ![regexp -line {^draws (\d+)$} $run -> draws] \
            || ![regexp -line {^seed (\d+)$} $run -> seed]} {
        stop "[file join $folder run.txt]: no commit, draws or seed"
    }

    # per group: linear_sigma and sample_sigma beside sigma
    set extra {}
    foreach row [read_csv $groups_path {point group linear_sigma sample_sigma}] {
        foreach column {linear_sigma sample_sigma} {
            dict set extra [dict get $row point] [dict get $row group] $column \
                [number [dict get $row $column] "$groups_path, [dict get $row point] [dict get $row group] $column"]
        }
    }
    set summary {}
    foreach row [read_csv [file join $folder samples_summary.csv] {point samples simulated_sigma predicted_sigma residual_rms}] {
        foreach column {samples simulated_sigma predicted_sigma residual_rms} {
            dict set summary [dict get $row point] $column [number [dict get $row $column] "samples_summary.csv, $column"]
        }
    }
    foreach point $points {
        if {![dict exists $summary $point]} {
            stop "samples_summary.csv: no row for $point"
        }
    }

    set text [list ".. generated by checks/excess_groups_sum.tcl from [file join $folder groups.csv] and the files beside it, written by bench/qosc/excess_groups.tcl on $commit, and from $values_path of loop_excess_mc, do not edit" ""]

    set rows {}
    foreach group $group_order {
        set row [list $group]
        foreach point $points {
            set sigma [dict get $group_sigma $point $group]
            set total [expr {[lindex [dict get $results $point] 0] ** 2}]
            lappend row [format "%.4f (%.0f %%)" $sigma [expr {100.0 * $sigma ** 2 / $total}]]
            lappend row [cell [dict get $extra $point $group sample_sigma]]
        }
        lappend rows $row
    }
    set row [list "Root-sum-square"]
    foreach point $points {
        lappend row [cell [lindex [dict get $results $point] 0]] [cell [dict get $summary $point predicted_sigma]]
    }
    lappend rows $row
    set row [list "First order only"]
    foreach point $points {
        set sum 0.0
        dict for {group values} [dict get $extra $point] {
            set sum [expr {$sum + [dict get $values linear_sigma] ** 2}]
        }
        lappend row [cell [expr {sqrt($sum)}]] ""
    }
    lappend rows $row
    set row [list "Residual of the sum (rms)"]
    foreach point $points {
        lappend row "" [cell [dict get $summary $point residual_rms]]
    }
    lappend rows $row
    set row [list "Sample deviation, signoff"]
    foreach point $points {
        lappend row [cell [lindex [dict get $results $point] 1]] [cell [dict get $summary $point simulated_sigma]]
    }
    lappend rows $row
    set row [list "Ratio (band)"]
    foreach point $points {
        lassign [dict get $results $point] - - ratio verdict
        lappend row [format "%.3f (%.3f to %.3f), %s" $ratio $low $high $verdict] ""
    }
    lappend rows $row
    lappend text {*}[list_table {Group "Bottom, sigma (share)" "Bottom, in the samples" "20 MHz, sigma (share)" "20 MHz, in the samples"} $rows] ""

    set rows {}
    foreach row [read_csv [file join $folder mc.csv] {point group draws mc_sigma sigma linear_sigma linear_residual quadratic_residual mean_shift predicted_mean_shift}] {
        lappend rows [list [dict get $row group] [dict get $row point] [dict get $row draws] \
            [cell [dict get $row sigma]] [cell [dict get $row linear_sigma]] [cell [dict get $row mc_sigma]] \
            [cell [dict get $row quadratic_residual]] [cell [dict get $row linear_residual]] \
            [cell [dict get $row mean_shift]] [cell [dict get $row predicted_mean_shift]]]
    }
    lappend text {*}[list_table {Group Point Draws "Second order" "First order" "Simulated" "Residual, second order" "Residual, first order" "Mean shift" "Predicted shift"} $rows] ""

    # the three leading devices of the three largest groups at each point; one
    # device of every unit of gm3 or gm4 is one row, xgm3_*.xs1 (3), where all
    # the units give the same figures
    set elements [read_csv [file join $folder elements.csv] {point group element kind sigma epsilon_per_sigma curvature}]
    set rows {}
    foreach point $points {
        set ranked [lsort -real -decreasing -stride 2 -index 1 [dict get $group_sigma $point]]
        foreach {group -} [lrange $ranked 0 5] {
            set members {}
            foreach row $elements {
                if {[dict get $row point] eq $point && [dict get $row group] eq $group} {
                    set moved [number [dict get $row epsilon_per_sigma] "elements.csv, [dict get $row element]"]
                    set bend [number [dict get $row curvature] "elements.csv, [dict get $row element]"]
                    lappend members [list [dict get $row element] [dict get $row kind] [dict get $row sigma] $moved $bend \
                        [expr {$moved ** 2 + 2.0 * $bend ** 2}]]
                }
            }
            set alike {}
            foreach member $members {
                regsub {^([^.]*)_[0-9]+\.} [lindex $member 0] {\1_*.} device
                dict lappend alike $device [lrange $member 1 end]
            }
            set merged {}
            foreach member $members {
                regsub {^([^.]*)_[0-9]+\.} [lindex $member 0] {\1_*.} device
                set figures [dict get $alike $device]
                if {[llength $figures] > 1 && [llength [lsort -unique $figures]] == 1} {
                    if {[lsearch -exact -index 0 $merged "$device ([llength $figures])"] < 0} {
                        lappend merged [concat [list "$device ([llength $figures])"] [lrange $member 1 end]]
                    }
                } else {
                    lappend merged $member
                }
            }
            foreach member [lrange [lsort -real -decreasing -index 5 $merged] 0 2] {
                lassign $member device kind sigma moved bend
                if {$kind in {nfet pfet}} {
                    set size [format "%.2f mV" [expr {1000.0 * $sigma}]]
                } else {
                    set size [format "%.2f %%" [expr {100.0 * $sigma}]]
                }
                lappend rows [list $point $group $device $size [signed $moved] [signed $bend]]
            }
        }
    }
    lappend text {*}[list_table {Point Group "Device (units)" Sigma "Per sigma" "Curvature"} $rows] ""

    set handle [open $table.part w]
    puts -nonewline $handle [join $text \n]
    close $handle
    file rename -force $table.part $table
}

if {$failed} {
    puts "FAIL: the groups in quadrature lie outside the band about the sample deviation"
    exit 1
}
puts "pass"
