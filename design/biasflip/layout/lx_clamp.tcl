# ---------------------------------------------------------------------------
# lx_clamp.tcl  Clamp diodes of the LX node
# ---------------------------------------------------------------------------
# Ports LX VRECT VSS. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         design/biasflip/layout/lx_clamp.tcl
# Writes build/mag/lx_clamp.mag and build/gds/lx_clamp.gds.
#
# One column:
#   upper  diode LX -> VRECT, in an isolated p-well in its own deep n-well;
#          p-well and deep n-well both on LX
#   lower  diode VSS (substrate) -> LX, in a VSS p+ ring
# A VSS p+ ring runs round the whole cell. Metal2 joins the lower cathode
# to the upper anode ring, and takes VRECT off the upper cathode.

set here [file dirname [file normalize [info script]]]
source [file join $here .. params.tcl]
source [file join $here lib.tcl]

set cell  lx_clamp
set kind  mv                        ;# tap kind of all rings
set w     $clamp_diode_w            ;# diode width (x)
set l     $clamp_diode_l            ;# diode length (y)
set gap   0.5                       ;# diode to its own p+ ring
set tw    1.0                       ;# tap ring width
set sub   1.0                       ;# deep n-well edge to a VSS p+ tap
set bus   5.0                       ;# VRECT metal2 bus width
set vbar  3.0                       ;# VSS metal1 bar under the cell
set enc   0.5                       ;# metal2 bus past the VSS ring

lf::start $cell

# diode edge to its deep n-well edge; deep n-well width
set margin [expr {$gap + $tw + [lindex [lf::dnwell_plan $tw $kind] 3]}]
set dnw_w  [expr {$w + 2 * $margin}]

# lower diode: ring bottom at y 0
set ly0 [expr {$gap + $tw}]
set ly1 [expr {$ly0 + $l}]
# upper diode: deep n-well bottom one VSS tap above the lower ring
set dy0 [expr {$ly1 + $gap + $tw + $sub}]
set uy0 [expr {$dy0 + $margin}]
set uy1 [expr {$uy0 + $l}]
set dy1 [expr {$uy1 + $margin}]

set x0  $margin
set x1  [expr {$x0 + $w}]
set low [lf::sub_diode [list $x0 $ly0 $x1 $ly1] $gap $tw $kind]
set up  [lf::iso_diode [list $x0 $uy0 $x1 $uy1] $gap $tw $kind]

# VSS ring round the whole cell, sharing the lower ring's bottom side
set outer [list [expr {-$sub - $tw}] 0 [expr {$dnw_w + $sub + $tw}] \
               [expr {$dy1 + $sub + $tw}]]
lf::ptap_ring $outer $tw $kind

# metal2: lower cathode to upper anode ring (LX)
lassign [dict get $low cathode] cx0 cy0 cx1 cy1
lassign [dict get $up anode] ax0 ay0 ax1 ay1 aw
lf::via1 [dict get $low cathode]
lf::rect m2 [list $cx0 $cy0 $cx1 [expr {$ay0 + $aw}]]
lf::via1 [list $cx0 $ay0 $cx1 [expr {$ay0 + $aw}]]
set lx [list $cx0 [expr {$ay0 - 3 * $tw}] $cx1 [expr {$ay0 - $tw}]]

# metal2: upper cathode up to the VRECT bus over the VSS ring
set vrect_y0 [expr {[lindex $outer 3] + $enc}]
set vrect_y1 [expr {$vrect_y0 + $bus}]
lassign [dict get $up cathode] ux0 uy0 ux1 uy1
lf::via1 [dict get $up cathode]
lf::rect m2 [list $ux0 $uy0 $ux1 $vrect_y1]
set vrect [list [lindex $outer 0] $vrect_y0 [lindex $outer 2] $vrect_y1]
lf::rect m2 $vrect

# VSS metal1 bar along the ring's bottom side, for the substrate current
set vssbar [list [lindex $outer 0] -$vbar [lindex $outer 2] $tw]
lf::rect m1 $vssbar

# ports, in order LX VRECT VSS
lf::port LX m2 $lx
lf::port VRECT m2 $vrect
lf::port VSS m1 $vssbar

lf::finish $cell
quit -noprompt
