# ulltia_core layout, run 2 of three: the layers that Magic's GDS leaves out of the kit's poly
# resistors (signoff's drawn-layout notes, IHP): EXTBlock (111/0) over every rppd and rhigh, and an
# rhigh's nSD (7/0), equal to its pSD. Magic with the kit's vendor-layer tech paints them in a cell
# of their own, from the resistor list that run 1 wrote. Each box is the resistor's poly, body and
# heads, grown by 0.2 um (0.18 in Rppd.d, Rhi.c, Rhi.e, with a grid step to spare).

tech load $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-GDS.tech
set out build/layout
source $out/ulltia_core_res.tcl
load ulltia_core_extblock -silent
snap internal
foreach r $resistors {
    lassign $r gen x y w l
    set dx [expr {$w / 2.0 + 0.2}]
    set dy [expr {$l / 2.0 + 0.43 + 0.2}]
    box [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x + $dx}]um [expr {$y + $dy}]um
    paint EXTBLOCK
    if {$gen eq "rhigh"} { paint NSD }
}
gds write $out/ulltia_core_extblock.gds
puts "ulltia_core layout: extblock"
quit -noprompt
