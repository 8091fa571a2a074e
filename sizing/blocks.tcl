# sourced by sizing/size.tcl after the transconductor: sizes of the limiter, the
# VCM reference and the bias block, appended to qosc_out for namespace qosc

proc block {role w l nf} {
    if {$w / $nf < 0.42} {
        stop "$role: finger width [expr {$w / $nf}] um is below 0.42 um"
    }
    lappend ::qosc_out ${role}_w [format %.3f $w] ${role}_l [format %.3f $l] ${role}_nf $nf
}

proc quantity {name value} {
    lappend ::qosc_out $name $value
}

# the pfet bias diode is tail_nf/2 fingers carrying ibias, so a finger of the
# same size on vbp carries ibias/(tail_nf/2); mirrors keep the finger width,
# because the models bin by it and an 8 um finger carries a quarter less than
# two of 4 um
set finger_current [expr {1.0 / ($tail_nf / 2)}]

# a pfet on vbp for a fraction of ibias, in whole fingers of the diode's size;
# returns the fraction that it carries and writes it under name
proc vbp_source {role name fraction} {
    set nf [expr {max(1, int(round($fraction / $::finger_current)))}]
    set carried [expr {$nf * $::finger_current}]
    quantity $name [format %.5f $carried]
    block $role [expr {$nf * $::finger_max}] $::tail_l $nf
    return $carried
}

# knee current: D1 sits in weak inversion so that VREF_L keeps its margin at
# ss_cold at the top of the sweep
set knee_fraction [vbp_source knee_source knee_fraction 0.1]
block knee 240.0 0.5 60
block knee_mirror $finger_max 1.0 1

# reference amplifiers on ibias/5 (the nmos tail is twice the knee mirror's
# diode): sinks of sixteen loads, sources of four (vref_l) and eight (vref_h),
# and pairs sized for equal output currents at balance; a 3 pF MiM capacitor on
# each reference takes the limiter's pulses
vbp_source amp_tail amp_tail_fraction 0.2
block amp_ntail [expr {2 * $finger_max}] 1.0 2
block amp_npair_replica 4.0 0.5 1
block amp_npair_tap 16.0 0.5 4
block amp_pair_replica 16.0 0.5 4
block amp_pair_tap 8.0 0.5 2
block amp_load 4.0 0.5 1
block amp_pload 4.0 0.5 1
block amp_sink 64.0 0.5 16
block amp_pboost 16.0 0.5 4
block amp_nboost 16.0 0.5 4
block amp_source_l 16.0 0.5 4
block amp_source_h 32.0 0.5 8
lappend ::qosc_out vref_cap_w 38.0 vref_cap_l 38.0

# sleep switches and the enable inverter; an input that is high in sleep
# needs pfet L of 1 um or more
block nswitch 1.0 0.15 1
block pswitch 1.0 0.35 1
block series_switch 4.0 0.15 1
block cut_switch 16.0 0.15 4
block inverter_p 2.0 1.0 1
block inverter_n 1.0 0.15 1

# bias wake kick: detector at ibias/5 against a sink of about ibias/8
vbp_source kick_detector kick_detector_fraction 0.2
block kick_sink 0.5 $bias_l 1
block kick 1.0 0.5 1

# vcm reference
# divider taps at the ss_cold targets as fractions of vdd, about 4 uA at
# ff_hot, so that the taps settle within about 30 ns under the limiter's
# amplifier inputs; the middle tap sits below VCM by the follower's offset at
# ss_cold, where the drains of its pair differ by about 0.12 V
set divider_length 53.0
set vcm_slow_vdd 1.14
set vcm_target 0.425
set vcm_excursion 0.110
set follower_offset 0.008
set divider_taps [list \
    [expr {($vcm_target + $vcm_excursion) / $vcm_slow_vdd}] \
    [expr {($vcm_target - $follower_offset) / $vcm_slow_vdd}] \
    [expr {($vcm_target - $vcm_excursion) / $vcm_slow_vdd}]]
set above 1.0
foreach role {divider_top divider_upper divider_lower} tap $divider_taps {
    lappend ::qosc_out ${role}_l [format %.3f [expr {($above - $tap) * $divider_length}]]
    set above $tap
}
lappend ::qosc_out divider_bottom_l [format %.3f [expr {$above * $divider_length}]]
block divider_switch 2.0 0.5 1

# follower: pfet pair on a tail of 0.5 ibias, its output side four times its
# input side, over an nmos mirror of the same ratio; the pair's wells sit at
# vdd, so that the tail's wake couples less into the middle tap
set follower_ratio 4
vbp_source follower_tail follower_tail_fraction 0.5
block follower_input 8.0 0.5 2
block follower_output [expr {8.0 * $follower_ratio}] 0.5 [expr {2 * $follower_ratio}]
block follower_diode 4.0 0.5 1
block follower_sink [expr {4.0 * $follower_ratio}] 0.5 $follower_ratio
block follower_link 8.0 0.35 2
block vcm_hold 1.0 1.0 1
lappend ::qosc_out vcm_cap_w 31.0 vcm_cap_l 31.0

# wake boost: the mirror's gate line passes an nmos switch, which cannot carry
# it far above 0.5 V at ss_cold, so the follower alone sinks a few uA; an
# inverter on vcm turns a pfet pull-down on while vcm is above 0.5 to 0.6 V
block boost_detector_p 2.0 1.0 1
block boost_detector_n 2.0 1.0 1
block boost 16.0 0.35 4
block boost_switch 4.0 0.15 1

# the loop: hold switches of out_i and out_q (pfet, off while running, so a
# long one for its leakage into the nodes at ff_hot); C1 and C2 are written by
# sizing/loop.tcl from the node capacitance table
block hold 1.0 0.5 1
