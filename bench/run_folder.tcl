# run_folder ROOT DECK CORNER PARAMS CELL_FILES: the run folder of bench/run.tcl,
# sourced by it and by scripts that write files beside run.sp before a run; the
# folders lie under build/bench, or under BENCH_RUNS where the environment sets it

proc run_folder {root deck corner params cell_files} {
    set name $corner
    foreach {parameter value} $params {
        append name _${parameter}_$value
    }

    # cell files of one tail name in two folders must not share a run folder, so
    # the name ends in a checksum of their full paths; the tail names are cut at
    # 120 characters to stay inside the file system's 255-byte name limit
    if {[llength $cell_files]} {
        set paths [lmap path $cell_files {file normalize $path}]
        set tails {}
        foreach path $paths {
            append tails _[file rootname [file tail $path]]
        }
        append name [string range $tails 0 119] _[format %08x [zlib crc32 [join $paths \n]]]
    }
    set runs [file join $root build bench]
    if {[info exists ::env(BENCH_RUNS)] && $::env(BENCH_RUNS) ne ""} {
        set runs [file normalize $::env(BENCH_RUNS)]
    }
    return [file join $runs [file rootname [file tail $deck]] $name]
}
