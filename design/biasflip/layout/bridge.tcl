# ---------------------------------------------------------------------------
# bridge.tcl  Full-bridge rectifier of four pw2nd diodes
# ---------------------------------------------------------------------------
# Two columns, VP on the left and VN on the right. Each upper diode has its
# own deep n-well on its anode, because a deep n-well on VRECT would be
# forward biased by the conducting diode and form a vertical PNP to VSS.

set here [file dirname [file normalize [info script]]]
source [file join $here .. params.tcl]
source [file join $here lib.tcl]

set cell  bridge
set gap   0.5                       ;# diode to its own p+ ring
set tw    1.0                       ;# tap ring width
set sub   1.0                       ;# deep n-well edge to a VSS p+ tap
set dsp   6.3                       ;# deep n-well spacing (dnwell.3)
set bus   5.0                       ;# VRECT metal2 bus width
set vbar  3.0                       ;# VSS metal1 bar under the cell
set enc   0.5                       ;# metal2 bus past the VSS ring
lf::start $cell

# columns
set left  [lf::diode_column 0 $bridge_diode_w $bridge_diode_l $gap $tw $sub]
set pitch [expr {[dict get $left width] + $dsp}]
set right [lf::diode_column $pitch $bridge_diode_w $bridge_diode_l $gap $tw $sub]
set frame [lf::diode_frame [expr {$pitch + [dict get $right width]}] [dict get $left top] \
    $tw $sub $bus $enc $vbar]

# straps
set vrect [dict get $frame vrect]
set vp [lf::diode_straps $left $vrect $tw]
set vn [lf::diode_straps $right $vrect $tw]

# ports
lf::port VP m2 $vp
lf::port VN m2 $vn
lf::port VRECT m2 $vrect
lf::port VSS m1 [dict get $frame vss]

lf::finish $cell
quit -noprompt
