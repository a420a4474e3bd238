# run 2: EXTBlock (111/0) over every rppd and rhigh, and an rhigh's nSD (7/0), which Magic's gds
# leaves out; each box is the poly body and heads grown by 0.2 um (0.18 in Rppd.d, Rhi.c, Rhi.e)

tech load $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-GDS.tech
set cell $env(CELL)
set out build/layout
source $out/${cell}_res.tcl
load ${cell}_extblock -silent
snap internal
foreach r $resistors {
    lassign $r gen x y w l
    set dx [expr {$w / 2.0 + 0.2}]
    set dy [expr {$l / 2.0 + 0.43 + 0.2}]
    box [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x + $dx}]um [expr {$y + $dy}]um
    paint EXTBLOCK
    if {$gen eq "rhigh"} { paint NSD }
}
gds write $out/${cell}_extblock.gds
puts "$cell layout: extblock"
quit -noprompt
