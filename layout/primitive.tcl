# loads every primitive's procedures; works in tclsh and in Magic
set here [file dirname [file normalize [info script]]]
foreach file {cellname arrange row diffpair mirror mimcap limiter guardring} {
    source [file join $here $file.tcl]
}

namespace eval primitive {}

proc primitive::dispatch {name what} {
    set params [cellname::parse $name]
    return [[dict get $params kind]::$what $params]
}
