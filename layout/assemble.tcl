# run 3: the drawn cell and its resistor layers read as they are, placed under the cell, each port
# labelled on a pad of its own metal, the final gds written

set cell $env(CELL)
set out build/layout
source $out/${cell}_ports.tcl
gds readonly true
gds read $out/${cell}_drawn.gds
gds read $out/${cell}_extblock.gds
load $cell -silent
getcell ${cell}_drawn child 0 0 parent 0 0
getcell ${cell}_extblock child 0 0 parent 0 0
foreach p $ports {
    lassign $p name layer x y
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    paint $layer
    label $name c $layer
}
gds write $out/$cell.gds
puts "$cell layout: assembled"
quit -noprompt
