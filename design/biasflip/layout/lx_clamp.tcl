# ---------------------------------------------------------------------------
# lx_clamp.tcl  Clamp diodes of the LX node
# ---------------------------------------------------------------------------
# One bridge column: VSS to LX in the substrate, LX to VRECT in an isolated
# p-well whose deep n-well sits on LX, for the same reason as in the bridge.

set here [file dirname [file normalize [info script]]]
source [file join $here .. params.tcl]
source [file join $here lib.tcl]

set cell lx_clamp
lf::start $cell

# column
set column [lf::diode_column 0 $clamp_diode_w $clamp_diode_l]
set frame  [lf::diode_frame [dict get $column width] [dict get $column top]]

# strap
set vrect [dict get $frame vrect]
set lx [lf::diode_straps $column $vrect]

# ports
lf::port LX m2 $lx
lf::port VRECT m2 $vrect
lf::port VSS m1 [dict get $frame vss]

lf::finish $cell
quit -noprompt
