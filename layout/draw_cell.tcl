# magic -dnull -noconsole -rcfile ... layout/draw_cell.tcl, with CELL and GDS set
source [file join [file dirname [info script]] primitive.tcl]

set cell $env(CELL)
set out $env(GDS)
if {[catch {cellname::parse $cell} message]} {
    puts stderr "$cell: $message"
    exit 1
}

drc off
load $cell -silent
if {[catch {primitive::dispatch $cell draw} message]} {
    puts stderr "$cell: $message\n$::errorInfo"
    exit 1
}
select top cell
gds write $out.part
file rename -force $out.part $out
exit 0
