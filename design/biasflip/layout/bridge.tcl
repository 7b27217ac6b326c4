# ---------------------------------------------------------------------------
# bridge.tcl  Full-bridge rectifier of four pw2nd diodes
# ---------------------------------------------------------------------------
# Ports VP VN VRECT VSS. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         design/biasflip/layout/bridge.tcl
# Writes build/mag/bridge.mag and build/gds/bridge.gds.
#
# Floorplan, two columns, VP on the left and VN on the right:
#   upper row  diode VP (or VN) -> VRECT, in an isolated p-well in its own
#              deep n-well; p-well and deep n-well both on the anode net
#   lower row  diode VSS (substrate) -> VP (or VN), in a VSS p+ ring
# A VSS p+ ring runs round the whole cell. Metal2 joins each lower cathode
# to its upper anode ring, and runs VRECT over the upper cathodes.

set here [file dirname [file normalize [info script]]]
source [file join $here .. params.tcl]
source [file join $here lib.tcl]

set cell  bridge
set kind  mv                        ;# tap kind of all rings
set w     $bridge_diode_w           ;# diode width (x)
set l     $bridge_diode_l           ;# diode length (y)
set gap   0.5                       ;# diode to its own p+ ring
set tw    1.0                       ;# tap ring width
set sub   1.0                       ;# deep n-well edge to a VSS p+ tap
set dsp   6.3                       ;# deep n-well spacing (dnwell.3)
set bus   5.0                       ;# VRECT metal2 bus width
set vbar  3.0                       ;# VSS metal1 bar under the cell
set enc   0.5                       ;# metal2 bus past the VSS ring

lf::start $cell

# diode edge to its deep n-well edge; deep n-well width
set margin [expr {$gap + $tw + [lindex [lf::dnwell_plan $tw $kind] 3]}]
set dnw_w  [expr {$w + 2 * $margin}]

# lower diodes: ring bottom at y 0
set ly0 [expr {$gap + $tw}]
set ly1 [expr {$ly0 + $l}]
# upper diodes: deep n-well bottom one VSS tap above the lower rings
set dy0 [expr {$ly1 + $gap + $tw + $sub}]
set uy0 [expr {$dy0 + $margin}]
set uy1 [expr {$uy0 + $l}]
set dy1 [expr {$uy1 + $margin}]

set cols {}
foreach {side anode} {0 VP 1 VN} {
    set dx0 [expr {$side * ($dnw_w + $dsp)}]
    set x0  [expr {$dx0 + $margin}]
    set x1  [expr {$x0 + $w}]
    set low [lf::sub_diode [list $x0 $ly0 $x1 $ly1] $gap $tw $kind]
    set up  [lf::iso_diode [list $x0 $uy0 $x1 $uy1] $gap $tw $kind]
    lappend cols $anode $low $up
}

# VSS ring round the whole cell, sharing the lower rings' bottom side
set outer [list [expr {-$sub - $tw}] 0 [expr {2 * $dnw_w + $dsp + $sub + $tw}] \
               [expr {$dy1 + $sub + $tw}]]
lf::ptap_ring $outer $tw $kind

# metal2: lower cathode to upper anode ring, and VRECT over the upper cathodes
set vrect_y0 [expr {[lindex $outer 3] + $enc}]
set vrect_y1 [expr {$vrect_y0 + $bus}]
foreach {anode low up} $cols {
    lassign [dict get $low cathode] x0 y0 x1 y1
    lassign [dict get $up anode] ax0 ay0 ax1 ay1 aw
    lf::via1 [dict get $low cathode]
    lf::rect m2 [list $x0 $y0 $x1 [expr {$ay0 + $aw}]]
    lf::via1 [list $x0 $ay0 $x1 [expr {$ay0 + $aw}]]
    set strap($anode) [list $x0 [expr {$ay0 - 3 * $tw}] $x1 [expr {$ay0 - $tw}]]
    lassign [dict get $up cathode] ux0 uy0 ux1 uy1
    lf::via1 [dict get $up cathode]
    lf::rect m2 [list $ux0 $uy0 $ux1 $vrect_y1]
}
lf::rect m2 [list [lindex $outer 0] $vrect_y0 [lindex $outer 2] $vrect_y1]

# VSS metal1 bar along the ring's bottom side, for the substrate current
set vssbar [list [lindex $outer 0] -$vbar [lindex $outer 2] $tw]
lf::rect m1 $vssbar

# ports, in order VP VN VRECT VSS
lf::port VP m2 $strap(VP)
lf::port VN m2 $strap(VN)
lf::port VRECT m2 [list [lindex $outer 0] $vrect_y0 [lindex $outer 2] $vrect_y1]
lf::port VSS m1 $vssbar

lf::finish $cell
quit -noprompt
