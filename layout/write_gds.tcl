# GDS of one drawn cell

set cell $::env(CELL)
source layout/$cell.tcl

# Draw, then stop with an error code on any failure
if {[catch {draw_$cell} message]} {
    puts stderr "$cell: $message"
    exit 1
}
load $cell
gds write build/layout/$cell.gds
quit -noprompt
