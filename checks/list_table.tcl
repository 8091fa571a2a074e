# an RST list-table with a header row, as lines; each row a list of cells
proc list_table {headings rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $headings] $rows] {
        set first 1
        foreach value $row {
            lappend lines [expr {$first ? "   * - $value" : "     - $value"}]
            set first 0
        }
    }
    return $lines
}
