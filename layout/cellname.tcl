# cell names carry their parameters, for example
#   diffpair_pfet_w4_l0p35_f2    device, W and L in um, fingers per side
#   mirror_nfet_w2_l0p5_u2_r1x4  device, W and L of one finger, fingers per unit, ratio

namespace eval cellname {
    variable devices {pfet pfet_01v8_lvt nfet nfet_01v8_lvt}

    # smallest L and W (um) that the kit's models cover
    variable lmin {pfet 0.35 nfet 0.15}
    variable wmin {pfet 0.42 nfet 0.42}

    # widest finger whose two-row diffusion stays within 15 um of the one tap
    # under the cell (LU.2, LU.3); wider devices take more fingers
    variable wmax 4
}

proc cellname::um {text} {
    if {![regexp {^[0-9]+(p[0-9]+)?$} $text]} {
        error "'$text' is not a size in um (write 0.35 as 0p35)"
    }
    return [string map {p .} $text]
}

proc cellname::tag {value} {
    set text [format %g $value]
    return [string map {. p} $text]
}

# sizes are held in nm, on the 5 nm grid of the layout
proc cellname::nm {value what} {
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % 5 != 0} {
        error "$what = $value um is not on the 0.005 um grid"
    }
    return $nm
}

proc cellname::check_device {device w l} {
    variable devices
    variable lmin
    variable wmin
    variable wmax
    if {![dict exists $devices $device]} {
        error "unknown device type '$device' (pfet or nfet, the 01v8_lvt devices)"
    }
    if {$l < [dict get $lmin $device]} {
        error "L = $l um is below [dict get $lmin $device] um, the shortest [dict get $devices $device]"
    }
    if {$w < [dict get $wmin $device]} {
        error "W = $w um is below [dict get $wmin $device] um, the narrowest [dict get $devices $device] with a model"
    }
    if {$w > $wmax} {
        error "W = $w um is above $wmax um, the widest finger that stays within 15 um of the cell's tap (LU.2, LU.3)"
    }
    if {$l > 20} {
        error "L = $l um is above 20 um, the longest drawn here"
    }
    nm $w W
    nm $l L
}

proc cellname::parse {name} {
    if {[regexp {^diffpair_([a-z0-9]+)_w([0-9p]+)_l([0-9p]+)_f([0-9]+)$} $name -> device w l fingers]} {
        set w [um $w]
        set l [um $l]
        check_device $device $w $l
        if {$fingers != 2 && ($fingers < 4 || $fingers % 4 != 0)} {
            error "$fingers fingers per side cannot be common-centroid here (2, or a multiple of 4)"
        }
        return [dict create kind diffpair name $name device $device w $w l $l fingers $fingers]
    }
    if {[regexp {^mirror_([a-z0-9]+)_w([0-9p]+)_l([0-9p]+)_u([0-9]+)_r([0-9]+)x([0-9]+)$} $name -> device w l unit m n]} {
        set w [um $w]
        set l [um $l]
        check_device $device $w $l
        scan $unit %d unit
        scan $m %d m
        scan $n %d n
        if {$unit < 1} {
            error "a unit needs at least one finger"
        }
        if {$m < 1 || $n < 1} {
            error "ratio $m:$n has a side of 0 units"
        }
        if {($m * $unit) % 2 || ($n * $unit) % 2} {
            error "ratio $m:$n with $unit fingers a unit cannot centre both sides (each side needs an even finger count)"
        }
        if {$m * $unit + $n * $unit > 64} {
            error "ratio $m:$n with $unit fingers a unit is longer than the 64 fingers drawn in one row"
        }
        return [dict create kind mirror name $name device $device w $w l $l unit $unit m $m n $n]
    }
    error "'$name' is not a primitive's cell name (diffpair_DEV_wW_lL_fF or mirror_DEV_wW_lL_uU_rMxN)"
}

proc cellname::model {device} {
    variable devices
    return sky130_fd_pr__[dict get $devices $device]
}
