# ---------------------------------------------------------------------------
# bridge.tcl  Full-bridge rectifier of four pw2nd diodes
# ---------------------------------------------------------------------------
# Two columns, VP on the left and VN on the right. Each upper diode has its
# own deep n-well on its anode, because a deep n-well on VRECT would be
# forward biased by the conducting diode and form a vertical PNP to VSS.

set here [file dirname [file normalize [info script]]]
source [file join $here .. params.tcl]
source [file join $here lib.tcl]

set cell bridge
lf::start $cell

# columns
set left  [lf::diode_column 0 $bridge_diode_w $bridge_diode_l]
set pitch [expr {[dict get $left width] + $lf::diode_space}]
set right [lf::diode_column $pitch $bridge_diode_w $bridge_diode_l]
set frame [lf::diode_frame [expr {$pitch + [dict get $right width]}] [dict get $left top]]

# straps
set vrect [dict get $frame vrect]
set vp [lf::diode_straps $left $vrect]
set vn [lf::diode_straps $right $vrect]

# ports
lf::port VP m2 $vp
lf::port VN m2 $vn
lf::port VRECT m2 $vrect
lf::port VSS m1 [dict get $frame vss]

lf::finish $cell
quit -noprompt
