# ulltia_core layout, run 3 of three: the kit's tech reads the drawn cell (run 1) and the resistor
# layers (run 2) as they are ('gds readonly true' keeps every layer), places both under the top
# cell ulltia_core, labels each port there on a pad of its metal, and writes
# build/layout/ulltia_core.gds.

set out build/layout
source $out/ulltia_core_ports.tcl
gds readonly true
gds read $out/ulltia_core_drawn.gds
gds read $out/ulltia_core_extblock.gds
load ulltia_core -silent
getcell ulltia_core_drawn child 0 0 parent 0 0
getcell ulltia_core_extblock child 0 0 parent 0 0
foreach p $ports {
    lassign $p name layer x y
    # a pad of the port's own metal under the label, inside the wire it marks
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    paint $layer
    label $name c $layer
}
gds write $out/ulltia_core.gds
puts "ulltia_core layout: assembled"
quit -noprompt
