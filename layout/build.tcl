# Build one drawn cell as GDS

if {[catch {
    set cell $env(LAYOUT_CELL)
    set here [file dirname [file normalize [info script]]]
    source [file join $here lib.tcl]
    source [file join $here $cell.tcl]
    puts "layout: drawing $cell"
    draw_$cell
    puts "layout: $cell has [lay::drc_count] Magic DRC errors"
    lay::write_gds $cell build/layout/$cell.gds
    puts "layout: wrote build/layout/$cell.gds"
} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
