# tclsh sizing/size.tcl [DEVICES.tbl [OUT.tcl]] [fosc_mhz=F] [epsilon=E] [char=PATH] [limiter=PATH] [nodecap=PATH]
# sizes the transconductor from the single-device table and writes the
# parameters that the schematics and netlist writers read
set root [file normalize [file join [file dirname [info script]] ..]]

proc stop {message} {
    puts stderr "size.tcl: $message"
    exit 1
}

set devices [file join $root sizing devices.tbl]
set out [file join $root sizing params.tcl]
set char_table [file join $root sizing ota_char.tbl]
set limiter_table [file join $root sizing limiter.tbl]
set nodecap_table [file join $root sizing nodecap.tbl]
set fosc_mhz 20.0
set epsilon_target 0.1
set positional {}
foreach arg $argv {
    if {[regexp {^fosc_mhz=([0-9.eE+-]+)$} $arg -> value]} {
        if {![string is double -strict $value] || $value <= 0} {
            stop "fosc_mhz must be a positive number, not '$value'"
        }
        set fosc_mhz $value
    } elseif {[regexp {^epsilon=(.*)$} $arg -> value]} {
        if {![string is double -strict $value] || $value <= 0} {
            stop "epsilon must be a positive number, not '$value'"
        }
        set epsilon_target $value
    } elseif {[regexp {^(char|limiter|nodecap)=(.*)$} $arg -> name value]} {
        if {$value eq ""} {
            stop "$name= needs a path"
        }
        set ${name}_table $value
    } else {
        lappend positional $arg
    }
}
if {[llength $positional] > 2} {
    stop "usage: tclsh sizing/size.tcl \[DEVICES.tbl \[OUT.tcl\]\] \[fosc_mhz=F\] \[epsilon=E\] \[char=PATH\] \[limiter=PATH\] \[nodecap=PATH\]"
}
if {[llength $positional] >= 1} {
    set devices [lindex $positional 0]
}
if {[llength $positional] == 2} {
    set out [lindex $positional 1]
}

# design choices
set cint 1e-12                ;# total capacitance at each loop node
set doublet_ratio 5           ;# wide to narrow device of each doublet pair
set pair_density 0.3e-6       ;# A per um of pair width at the 20 MHz bias, tt
set finger_max 4.0            ;# um, the primitives' widest finger
set sweep_top 3.5             ;# top-of-sweep tail current over the 20 MHz one
set tail_l 1.0
set tail_density_top 0.35e-6  ;# A per um of tail width at the top of the sweep
set sink_l 1.0
set sink_density 2.0e-6
set ncas_l 0.35
set ncas_density 0.5e-6
set mirror_l 0.35
set mirror_density 3.0e-6
set pcas_l 0.35
set pcas_density 1.0e-6
set bias_l 1.0
set bias_input_w 4.0
set pmos_narrowing 12         ;# mirror replica of the pmos cascode-bias stack against the mirror
set nmos_narrowing 2          ;# sink replica of the nmos cascode-bias stack against the sink

# the active-current limit (300 uA) at the ss_hot trim (1.32 times tt), less about
# 80 uA at tt for gm3, gm4, the bias block, the VCM reference and the limiter
# (doc/blocks.rst), over gm1 and gm2, each drawing twice its tail
set tail_max [expr {(300e-6 / 1.32 - 80e-6) / 2 / 2}]

# device table
if {![file isfile $devices]} {
    stop "$devices: no device table (run tclsh sizing/devices.tcl $devices)"
}
set handle [open $devices]
set table {}
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string match "#*" $line]} {
        continue
    }
    if {[catch {llength $line} count] || $count != 3 || ![string is double -strict [lindex $line 2]]} {
        close $handle
        stop "$devices: cannot read '$line'"
    }
    dict set table [lindex $line 0] [lindex $line 1] [lindex $line 2]
}
close $handle
if {![dict exists $table tt]} {
    stop "$devices: no tt rows"
}

# gm/Id of the pfet at L = 0.35 um, interpolated in log density
proc pfet_gmid {table density} {
    set points {}
    foreach {name value} [dict get $table tt] {
        if {[regexp {^gmid_pfet_l0p35_i([0-9]+)([nu])_per_um$} $name -> number prefix]} {
            set scale [expr {$prefix eq "n" ? 1e-9 : 1e-6}]
            lappend points [list [expr {$number * $scale}] $value]
        }
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        stop "the device table has fewer than two pfet gm/Id points at tt"
    }
    if {$density < [lindex $points 0 0] || $density > [lindex $points end 0]} {
        stop "pair density $density A/um is outside the table's gm/Id points"
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low d0 g0
        lassign $high d1 g1
        if {$density >= $d0 && $density <= $d1} {
            set fraction [expr {log($density / $d0) / log($d1 / $d0)}]
            return [expr {$g0 + $fraction * ($g1 - $g0)}]
        }
    }
}

# a device of total width w in fingers no wider than finger_max
proc fingers {w} {
    set nf [expr {max(1, int(ceil($w / $::finger_max - 1e-9)))}]
    set finger [expr {round($w / $nf / 0.005) * 0.005}]
    return [list [expr {$finger * $nf}] $nf]
}

proc device {role w l {nf ""}} {
    if {$nf eq ""} {
        lassign [fingers $w] w nf
    }
    if {$w / $nf < 0.42} {
        stop "$role: finger width [expr {$w / $nf}] um is below 0.42 um"
    }
    lappend ::devices_out $role [format %.3f $w] [format %.3f $l] $nf
}

# doublet transconductance: each pair is a tanh offset by ln(ratio), so the pair of
# pairs gives sech^2(ln(ratio)/2) of a plain pair's gm at the same total current
set pi 3.141592653589793
set gm_target [expr {2 * $pi * $fosc_mhz * 1e6 * $cint}]
set doublet_efficiency [expr {1.0 / pow(cosh(log($doublet_ratio) / 2.0), 2)}]
set gmid [pfet_gmid $table $pair_density]
set tail [expr {2 * $gm_target / ($doublet_efficiency * $gmid)}]
if {$tail > $tail_max} {
    stop [format "gm of %.2f uS needs a tail of %.3f uA, over the %.3f uA that the active current allows" \
        [expr {$gm_target * 1e6}] [expr {$tail * 1e6}] [expr {$tail_max * 1e6}]]
}

# doublet widths: narrow plus wide of both pairs carry the tail at pair_density
set narrow_w [expr {$tail / $pair_density / (2 * ($doublet_ratio + 1))}]
set narrow_nf [expr {max(1, int(round($narrow_w / $finger_max)))}]
set narrow_w [expr {$narrow_nf * $finger_max}]
set wide_nf [expr {$narrow_nf * $doublet_ratio}]

set devices_out {}
device narrow $narrow_w 0.35 $narrow_nf
device wide [expr {$wide_nf * $finger_max}] 0.35 $wide_nf

# each tail half carries tail/2, sized at the top of the sweep; finger counts
# in fours so that the bias diodes are exact halves and quarters
set tail_w [expr {$sweep_top * $tail / 2 / $tail_density_top}]
set tail_nf [expr {4 * int(ceil($tail_w / $finger_max / 4))}]
device tail [expr {$tail_nf * $finger_max}] $tail_l $tail_nf

# folding: sinks carry tail/2 from the pair and tail/2 for the cascode branch
set branch [expr {$tail / 2}]
set sink_w [expr {2 * $branch / $sink_density}]
set sink_nf [expr {4 * int(ceil($sink_w / $finger_max / 4))}]
device sink [expr {$sink_nf * $finger_max}] $sink_l $sink_nf
device ncas [expr {$branch / $ncas_density}] $ncas_l
device mirror [expr {$branch / $mirror_density}] $mirror_l
device pcas [expr {$branch / $pcas_density}] $pcas_l

# bias: ibias = tail/4 into the input diode; the pfet diode is half a tail device
# and feeds tail/4 to the sink diode and tail/8 to the nmos cascode diode
device bin $bias_input_w $bias_l 1
device bnc [expr {$bias_input_w / 2}] $bias_l 1
device bp [expr {$tail_nf / 2 * $finger_max}] $tail_l [expr {$tail_nf / 2}]
device bpc [expr {$tail_nf / 4 * $finger_max}] $tail_l [expr {$tail_nf / 4}]
device bn [expr {$sink_nf / 4 * $finger_max}] $sink_l [expr {$sink_nf / 4}]

# cascode gates from self-cascode stacks at tail/8: a replica of the cascode over
# a replica of the device below it, narrowed so that the lower one sits at the
# edge of saturation over the whole sweep
proc replica {role like fraction narrowing} {
    foreach {name w l nf} $::devices_out {
        if {$name eq $like} {
            set width [expr {max(0.42, $w * $fraction / $narrowing)}]
            device $role [expr {round($width / 0.005) * 0.005}] $l
        }
    }
}
replica bcp pcas 0.25 1
replica bcr mirror 0.25 $pmos_narrowing
replica bcn ncas 0.25 1
replica bcm sink 0.125 $nmos_narrowing

# the oscillator's own blocks, sized in units of the transconductor's bias
set qosc_out {}
source [file join $root sizing blocks.tcl]
source [file join $root sizing excess.tcl]
source [file join $root sizing loop.tcl]

# the unit of gm3 and gm4: every device of the transconductor scaled by unit,
# in as many fingers as the scaled finger count rounds to (at least one); a
# device that would be narrower than the kit's 0.42 um is drawn at 0.42 um, which
# changes only its current density (the mirror pair and the pmos cascodes)
set unit_out {}
set ratio [dict get $qosc_out unit]
foreach {role w l nf} $devices_out {
    if {$role in {narrow wide tail sink ncas mirror pcas}} {
        set unit_nf [expr {max(1, int(round($nf * $ratio)))}]
        set finger [expr {max(0.42, round($w * $ratio / $unit_nf / 0.005) * 0.005)}]
        lappend unit_out $role [format %.3f [expr {$finger * $unit_nf}]] $l $unit_nf
    }
}

# output
set sources "[file tail $devices], [file tail $char_table], [file tail $limiter_table] and [file tail $nodecap_table]"
set lines [list "# generated by sizing/size.tcl from $sources, do not edit"]
lappend lines "namespace eval ota \{"
lappend lines [format "    variable fosc_mhz %g" $fosc_mhz]
lappend lines [format "    variable gm_us %.2f" [expr {$gm_target * 1e6}]]
lappend lines [format "    variable tail_ua %.2f" [expr {$tail * 1e6}]]
lappend lines [format "    variable ibias_ua %.3f" [expr {$tail / 4 * 1e6}]]
lappend lines [format "    variable doublet_ratio %d" $doublet_ratio]
foreach {role w l nf} $devices_out {
    lappend lines "    variable ${role}_w $w"
    lappend lines "    variable ${role}_l $l"
    lappend lines "    variable ${role}_nf $nf"
}
lappend lines "\}"
lappend lines "namespace eval unit \{"
foreach {role w l nf} $unit_out {
    lappend lines "    variable ${role}_w $w"
    lappend lines "    variable ${role}_l $l"
    lappend lines "    variable ${role}_nf $nf"
}
lappend lines "\}"
lappend lines "namespace eval qosc \{"
foreach {name value} $qosc_out {
    lappend lines "    variable $name $value"
}
lappend lines "\}"

# the sweep and the limiter's figures as parameters for the benches, beside OUT
set sweep [list "* generated by sizing/size.tcl from $sources, do not edit"]
foreach {name value} $qosc_out {
    if {$name in {ibias_low_ua ibias_high_ua ibias20_ua knee_fraction epsilon_target gm3_us gm4_us
            tune_exponent c1_cap_w c1_cap_l c2_cap_w c2_cap_l hold_w hold_l hold_nf}} {
        lappend sweep ".param $name = $value"
    }
}
set spice_out [file rootname $out].spice

foreach {path text} [list $out [join $lines \n] $spice_out [join $sweep \n]] {
    set handle [open $path.part w]
    puts $handle $text
    close $handle
}
file rename -force $out.part $out
file rename -force $spice_out.part $spice_out
