# cell names carry their parameters, for example
#   diffpair_pfet_w4_l0p35_f2    device, W and L in um, fingers per side
#   mirror_nfet_w2_l0p5_u2_r1x4  device, W and L of one finger, fingers per unit, ratio
#   mimcap_w10_l10_u4            unit W and L in um, units per side
#   limiter_w4_l0p5_f60          W and L of one finger, fingers per device
#   guardring_p_w0p29__CELL      ring kind (p or n), tap width in um, the cell inside

namespace eval cellname {
    variable devices {pfet pfet_01v8_lvt nfet nfet_01v8_lvt}

    # smallest L and W (um) that the kit's models cover
    variable lmin {pfet 0.35 nfet 0.15}
    variable wmin {pfet 0.42 nfet 0.42}

    # widest finger whose two-row diffusion stays within 15 um of the one tap
    # under the cell (LU.2, LU.3); wider devices take more fingers
    variable wmax 4

    # inside a ring of its own tap kind every finger is within reach of the
    # ring, so wider fingers pass LU.2 and LU.3
    variable wmax_ringed 8

    # cap_mim_m3_1 unit sides, the range of Magic's sky130 device generator
    # (wmin, lmin 2.00 and wmax, lmax 30.0; capm.1 alone allows 1.0)
    variable mim_min 2
    variable mim_max 30

    # ring kinds, and the narrowest contacted tap: licon.1 0.17 plus 0.06 on
    # each side (licon.5c)
    variable ring_kinds {p "a p+ ring in the substrate" n "an n+ ring in an n-well"}
    variable ring_wmin 0.29
    variable ring_wmax 2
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

proc cellname::check_device {device w l {ringed 0}} {
    variable devices
    variable lmin
    variable wmin
    variable wmax
    variable wmax_ringed
    if {![dict exists $devices $device]} {
        error "unknown device type '$device' (pfet or nfet, the 01v8_lvt devices)"
    }
    if {$l < [dict get $lmin $device]} {
        error "L = $l um is below [dict get $lmin $device] um, the shortest [dict get $devices $device]"
    }
    if {$w < [dict get $wmin $device]} {
        error "W = $w um is below [dict get $wmin $device] um, the narrowest [dict get $devices $device] with a model"
    }
    if {$ringed && $w > $wmax_ringed} {
        error "W = $w um is above $wmax_ringed um, the widest finger drawn inside a ring"
    }
    if {!$ringed && $w > $wmax} {
        error "W = $w um is above $wmax um, the widest finger that stays within 15 um of the cell's tap (LU.2, LU.3); a ring of the device's own tap kind allows up to $wmax_ringed um"
    }
    if {$l > 20} {
        error "L = $l um is above 20 um, the longest drawn here"
    }
    nm $w W
    nm $l L
}

proc cellname::parse {name {ringed 0}} {
    variable mim_min
    variable mim_max
    variable ring_kinds
    variable ring_wmin
    variable ring_wmax
    if {[regexp {^diffpair_([a-z0-9]+)_w([0-9p]+)_l([0-9p]+)_f([0-9]+)$} $name -> device w l fingers]} {
        set w [um $w]
        set l [um $l]
        check_device $device $w $l $ringed
        if {$fingers != 2 && ($fingers < 4 || $fingers % 4 != 0)} {
            error "$fingers fingers per side cannot be common-centroid here (2, or a multiple of 4)"
        }
        return [dict create kind diffpair name $name device $device w $w l $l fingers $fingers]
    }
    if {[regexp {^mirror_([a-z0-9]+)_w([0-9p]+)_l([0-9p]+)_u([0-9]+)_r([0-9]+)x([0-9]+)$} $name -> device w l unit m n]} {
        set w [um $w]
        set l [um $l]
        check_device $device $w $l $ringed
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
            error "ratio $m:$n with $unit fingers a unit cannot centre both sides (each side needs an even finger count): the row alternates source and drain strips, and a drain strip may only join gates of one side, so a side with an odd count, such as the A of BBABB, would put its drain strip beside a gate of the other side; give the unit 2 fingers or break the diffusion"
        }
        if {$m * $unit + $n * $unit > 64} {
            error "ratio $m:$n with $unit fingers a unit is longer than the 64 fingers drawn in one row"
        }
        return [dict create kind mirror name $name device $device w $w l $l unit $unit m $m n $n]
    }
    if {[regexp {^mimcap_w([0-9p]+)_l([0-9p]+)_u([0-9]+)$} $name -> w l units]} {
        set w [um $w]
        set l [um $l]
        foreach {what value} [list W $w L $l] {
            if {$value < $mim_min} {
                error "MiM unit $what = $value um is below $mim_min um, the kit's least cap_mim_m3_1 side"
            }
            if {$value > $mim_max} {
                error "MiM unit $what = $value um is above $mim_max um, the kit's largest cap_mim_m3_1 side"
            }
            nm $value $what
        }
        scan $units %d units
        if {$units < 1} {
            error "a MiM pair needs at least one unit per side"
        }
        if {$units > 1 && $units % 2} {
            error "$units units per side cannot be common-centroid in one row (1, or an even count)"
        }
        if {$units > 8} {
            error "$units units per side are more than the 8 drawn in one row"
        }
        return [dict create kind mimcap name $name w $w l $l units $units]
    }
    if {[regexp {^limiter_w([0-9p]+)_l([0-9p]+)_f([0-9]+)$} $name -> w l fingers]} {
        set w [um $w]
        set l [um $l]
        check_device nfet $w $l $ringed
        scan $fingers %d fingers
        if {$fingers < 4 || $fingers % 4} {
            error "$fingers fingers per device cannot be centred with the shared out strip at both ends of the row (a multiple of 4)"
        }
        if {$fingers > 64} {
            error "$fingers fingers per device are more than the 64 drawn in one row"
        }
        return [dict create kind limiter name $name device nfet w $w l $l fingers $fingers]
    }
    if {[regexp {^guardring_([a-z0-9]+)_w([0-9p]+)__(.+)$} $name -> ring width inner]} {
        if {![dict exists $ring_kinds $ring]} {
            error "unknown ring kind '$ring' (p, [dict get $ring_kinds p], or n, [dict get $ring_kinds n])"
        }
        set width [um $width]
        if {$width < $ring_wmin} {
            error "ring width $width um is below $ring_wmin um, the narrowest contacted tap (licon.1, licon.5c)"
        }
        if {$width > $ring_wmax} {
            error "ring width $width um is above $ring_wmax um, the widest ring drawn here"
        }
        nm $width "ring width"
        if {[string match guardring_* $inner] || [string match mimcap_* $inner]} {
            error "a ring encloses a transistor primitive (diffpair, mirror or limiter), not '$inner'"
        }
        set inside [parse $inner 1]
        set own [expr {[dict get $inside device] eq ($ring eq "p" ? "nfet" : "pfet")}]
        if {!$own} {
            check_device [dict get $inside device] [dict get $inside w] [dict get $inside l]
        }
        return [dict create kind guardring name $name ring $ring width $width inner $inside own $own]
    }
    error "'$name' is not a primitive's cell name (diffpair_DEV_wW_lL_fF, mirror_DEV_wW_lL_uU_rMxN, mimcap_wW_lL_uU, limiter_wW_lL_fF or guardring_K_wW__CELL)"
}

proc cellname::model {device} {
    variable devices
    return sky130_fd_pr__[dict get $devices $device]
}
