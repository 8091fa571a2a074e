# sourced by sizing/size.tcl after excess.tcl: C1 and C2, the MiM capacitors of
# the Q and I nodes, so that each node holds cint in all at the tt 20 MHz bias

# cap_mim_m3_1 at tt in the kit's models (continuous/models_capacitors.spice and
# the parameters files): C = mim_area_cap (W + mim_dw)(L + mim_dw)
set mim_area_cap 2e-15        ;# F per um2, sw_cap_mim_ca
set mim_dw 0.15               ;# um, sw_cap_mim_dw
set mim_side_least 2.0        ;# um, the kit's least MiM side (capm.1 is 1 um; kept wider)

set nodecap_rows [read_table $nodecap_table "node capacitance" {c_i_ff c_q_ff} {}]
set where "tt in $nodecap_table"
foreach {node column} {q c_q_ff i c_i_ff} {
    set parasitic [expr {[at_ibias [dict get $nodecap_rows tt] $column $ibias_mid $where] * 1e-15}]
    set mim [expr {$cint - $parasitic}]
    set side [expr {sqrt($mim / $mim_area_cap) - $mim_dw}]
    if {$side < $mim_side_least} {
        stop [format "the %s node's parasitic capacitance of %.1f fF leaves %.1f fF for its MiM capacitor, a side of %.2f um" \
            [string toupper $node] [expr {$parasitic * 1e15}] [expr {$mim * 1e15}] $side]
    }
    set side [format %.2f $side]
    set name [dict get {q c1 i c2} $node]
    puts [format "%s: parasitic %.1f fF at %s, MiM %.1f fF, %s x %s um" [string toupper $name] \
        [expr {$parasitic * 1e15}] [string toupper $node] [expr {$mim * 1e15}] $side $side]
    lappend ::qosc_out ${name}_cap_w $side ${name}_cap_l $side
}
