# ---------------------------------------------------------------------------
# lx_clamp.tcl  Clamp diodes of the LX node
# ---------------------------------------------------------------------------
# One bridge column: VSS to LX in the substrate, LX to VRECT in an isolated
# p-well whose deep n-well sits on LX, for the same reason as in the bridge.

set here [file dirname [file normalize [info script]]]
source [file join $here .. params.tcl]
source [file join $here lib.tcl]

set cell  lx_clamp
set gap   0.5                       ;# diode to its own p+ ring
set tw    1.0                       ;# tap ring width
set sub   1.0                       ;# deep n-well edge to a VSS p+ tap
set bus   5.0                       ;# VRECT metal2 bus width
set vbar  3.0                       ;# VSS metal1 bar under the cell
set enc   0.5                       ;# metal2 bus past the VSS ring
lf::start $cell

# column
set column [lf::diode_column 0 $clamp_diode_w $clamp_diode_l $gap $tw $sub]
set frame  [lf::diode_frame [dict get $column width] [dict get $column top] \
    $tw $sub $bus $enc $vbar]

# straps
set vrect [dict get $frame vrect]
set lx [lf::diode_straps $column $vrect $tw]

# ports
lf::port LX m2 $lx
lf::port VRECT m2 $vrect
lf::port VSS m1 [dict get $frame vss]

lf::finish $cell
quit -noprompt
