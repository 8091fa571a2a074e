# shared drawing procedures of the schematic generators in design/; a generator
# sets generated and then sources this file

set design [file dirname [file normalize [info script]]]
set header "v {xschem version=3.4.7 file_version=1.2\n* $generated\n}"
set viewing "sizes show when opened with: xschem --rcfile \$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl 'source sizing/params.tcl' design/FILE"

proc begin {} {
    set ::lines [list $::header "G {}" "K {}" "V {}" "S {}" "E {}"]
    set ::labels 0
    set ::ports 0
}

proc finish {file} {
    set channel [open [file join $::design $file] w]
    puts $channel [join $::lines \n]
    close $channel
}

proc wire {x1 y1 x2 y2 net} {
    lappend ::lines "N $x1 $y1 $x2 $y2 {lab=$net}"
}

# a lab_pin reads to the left of its point, flipped to the right
proc label {x y net {side left}} {
    set flip [expr {$side eq "right"}]
    lappend ::lines "C {devices/lab_pin.sym} $x $y 0 $flip {name=l[incr ::labels] lab=$net}"
}

proc text {x y size words} {
    lappend ::lines "T {$words} $x $y 0 0 $size $size {}"
}

# title, generated-by line and the note on viewing sizes, from y down
proc heading {y title file} {
    text -300 $y 0.5 $title
    text -300 [expr {$y + 50}] 0.3 $::generated
    text -300 [expr {$y + 75}] 0.3 [string map [list FILE $file] $::viewing]
}

# port column: one pin symbol a row, in symbol pin order
proc ports {x y pins} {
    foreach {net direction} $pins {
        set kind [dict get {in ipin out opin inout iopin} $direction]
        lappend ::lines "C {devices/$kind.sym} $x $y 0 0 {name=p[incr ::ports] lab=$net}"
        incr y 40
    }
}

# sizes come from a namespace of the params file (ota unless set), read when the
# netlist is written; the symbol's spiceprefix puts the X before the name, so T1
# netlists as XT1
set sizes_namespace ota

proc sizes {role attributes} {
    if {![string match *::* $role]} {
        set role ${::sizes_namespace}::$role
    }
    set text {}
    foreach {attribute suffix} $attributes {
        append text " $attribute=\"tcleval(\$${role}_$suffix)\""
    }
    return $text
}

proc device {name kind x y gate body role} {
    set model [dict get {pfet pfet_01v8_lvt nfet nfet_01v8_lvt} $kind]
    set sizes [sizes $role {W w L l nf nf}]
    lappend ::lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name$sizes mult=1 model=$model spiceprefix=X}"

    wire [expr {$x - 20}] $y [expr {$x - 40}] $y $gate
    label [expr {$x - 40}] $y $gate
    wire [expr {$x + 20}] $y [expr {$x + 60}] $y $body
    label [expr {$x + 60}] $y $body right
}

# drain or source of an upper device to the one below, labelled halfway
proc stack {x top bottom net} {
    set middle [expr {($top + $bottom) / 2}]
    wire $x $top $x $middle $net
    wire $x $middle $x $bottom $net
    label $x $middle $net right
}

# horizontal rail through the given drop points, labelled at its left end
proc rail {y net left points} {
    label $left $y $net
    foreach x $points {
        wire $left $y $x $y $net
        set left $x
    }
}

proc drop {x y1 y2 net} {
    wire $x $y1 $x $y2 $net
}

proc stub {x y1 y2 net} {
    wire $x $y1 $x $y2 $net
    label $x $y2 $net right
}

proc symbol {file left right top bottom pins} {
    set ::lines [list $::header "G {}"]
    lappend ::lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend ::lines "V {}" "S {}" "E {}"
    lappend ::lines "L 4 $left $top $right $top {}" "L 4 $right $top $right $bottom {}"
    lappend ::lines "L 4 $right $bottom $left $bottom {}" "L 4 $left $bottom $left $top {}"

    foreach {name direction side x y} $pins {
        switch $side {
            left   { set edge [list $left $y];   set tip [list [expr {$left - 20}] $y] }
            right  { set edge [list $right $y];  set tip [list [expr {$right + 20}] $y] }
            top    { set edge [list $x $top];    set tip [list $x [expr {$top - 20}]] }
            bottom { set edge [list $x $bottom]; set tip [list $x [expr {$bottom + 20}]] }
        }
        lassign $tip tx ty
        lappend ::lines "L 4 $tx $ty [join $edge] {}"
        lappend ::lines "B 5 [expr {$tx - 2.5}] [expr {$ty - 2.5}] [expr {$tx + 2.5}] [expr {$ty + 2.5}] {name=$name dir=$direction}"

        switch $side {
            left   { set place "[expr {$left + 5}] [expr {$y - 4}] 0 0" }
            right  { set place "[expr {$right - 5}] [expr {$y - 4}] 0 1" }
            top    { set place "[expr {$x - 8}] [expr {$top + 4}] 0 0" }
            bottom { set place "[expr {$x - 8}] [expr {$bottom - 14}] 0 0" }
        }
        lappend ::lines "T {$name} $place 0.2 0.2 {}"
    }

    lappend ::lines "T {@name} $left [expr {$top - 24}] 0 0 0.25 0.25 {}"
    lappend ::lines "T {@symname} $left [expr {$bottom + 6}] 0 0 0.25 0.25 {}"
    finish $file
}

# a part with a label on every pin, for cells drawn as labelled devices;
# pins are name-net pairs, placed at the symbol's pin offsets
set pin_offsets {
    pfet {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    res {P {0 -30} M {0 30} B {-20 0}}
    mim {c0 {0 -30} c1 {0 30}}
}

proc part {name kind x y pins role} {
    switch $kind {
        pfet - nfet {
            set model ${kind}_01v8_lvt
            set attributes "[sizes $role {W w L l nf nf}] mult=1 model=$model spiceprefix=X"
        }
        res {
            set model res_xhigh_po_0p35
            set attributes "[sizes $role {L l}] mult=1 model=$model spiceprefix=X"
        }
        mim {
            set model cap_mim_m3_1
            set attributes "[sizes $role {W w L l}] MF=1 model=$model spiceprefix=X"
        }
    }
    lappend ::lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name$attributes}"
    foreach {pin net} $pins {
        lassign [dict get $::pin_offsets $kind $pin] dx dy
        set px [expr {$x + $dx}]
        set py [expr {$y + $dy}]
        set side [expr {$dx < 0 ? "left" : "right"}]
        label $px $py $net $side
    }
}

# labelled parts in rows of a fixed pitch, each entry: name kind pins role
proc parts {x y columns entries} {
    set index 0
    foreach {name kind pins role} $entries {
        set px [expr {$x + ($index % $columns) * 240}]
        set py [expr {$y + ($index / $columns) * 160}]
        part $name $kind $px $py $pins $role
        text [expr {$px - 60}] [expr {$py + 50}] 0.2 $name
        incr index
    }
}

# an instance of a project cell, its symbol read from design/CELL.sym, with a
# label on every pin; pins are name-net pairs and every pin of the symbol needs one
proc cell {name cell x y pins} {
    set handle [open [file join $::design $cell.sym]]
    set text [read $handle]
    close $handle
    set offsets {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $line -> x1 y1 x2 y2 pin]} {
            dict set offsets $pin [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    if {[lsort [dict keys $offsets]] ne [lsort [dict keys $pins]]} {
        error "$name: pins [lsort [dict keys $pins]] differ from $cell.sym's [lsort [dict keys $offsets]]"
    }
    lappend ::lines "C {$cell.sym} $x $y 0 0 {name=$name}"
    foreach {pin net} $pins {
        lassign [dict get $offsets $pin] dx dy
        set px [expr {$x + round($dx)}]
        set py [expr {$y + round($dy)}]
        label $px $py $net [expr {$dx < 0 ? "left" : "right"}]
    }
}
