# ---------------------------------------------------------------------------
# power_switch.tcl  Flip switch and body selector in one VLOW well
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. params.tcl]
source [file join $here lib.tcl]
source [file join $here mos.tcl]

set cell  power_switch
set tw    1.0                       ;# tap ring width
set sub   1.0                       ;# deep n-well edge to the VSS ring
set space 2.0                       ;# switch to selector
set strap 2.0                       ;# metal3 strap width
set reach 3.0                       ;# port metal past the VSS ring
lf::start $cell
addpath build/mag

# children
set switch [lf::import_boxes flip_switch]
getcell flip_switch child 0 0 parent 0um 0um
set switch_bounds [dict get $switch bounds]

set select_ring [dict get [lf::import_boxes body_select] ring]
set dx [lf::snap [expr {[lindex $switch_bounds 0] + 5.0 - [lindex $select_ring 0]}]]
set dy [lf::snap [expr {[lindex $switch_bounds 3] + $space - [lindex $select_ring 1]}]]
getcell body_select child 0 0 parent ${dx}um ${dy}um
set select [lf::import_boxes body_select $dx $dy]
set select_ring [dict get $select ring]

# shared p-well
set content [list [lindex $switch_bounds 0] [lindex $switch_bounds 1] \
    [lindex $switch_bounds 2] [lindex $select_ring 3]]
set dnw [lf::dnwell_around $content $tw]
lassign [lf::dnwell $dnw $tw] vrect_ring pwell
set outer [lf::grow $dnw [expr {$sub + $tw}]]
set vss_ring [lf::ptap_ring $outer $tw]
lassign $outer ox0 oy0 ox1 oy1

# VLOW between the two rings
set ring_top [dict get $switch ring_top]
set vlow [list [lindex $select_ring 0] [lindex $ring_top 1] \
    [expr {[lindex $select_ring 0] + $tw}] [expr {[lindex $select_ring 1] + $tw}]]
lf::rect m1 $vlow

# selector bands to switch bands
set select_x1 [lindex $select_ring 2]
foreach {net offset} {LX 3.0 VN 6.5} {
    set x1 [expr {$select_x1 - $offset}]
    set x0 [expr {$x1 - $strap}]
    set low  [dict get $switch $net]
    set high [dict get $select $net]
    lf::rect m3 [list $x0 [lindex $low 1] $x1 [lindex $high 3]]
    lf::via2 [list $x0 [lindex $low 1] $x1 [lindex $low 3]]
    lf::via2 [list $x0 [lindex $high 1] $x1 [lindex $high 3]]
}

# LX out to the left, VN out to the right
set lx_band [dict get $switch LX]
set lx_port [list [expr {$ox0 - $reach}] [lindex $lx_band 1] [lindex $lx_band 0] [lindex $lx_band 3]]
lf::rect m2 $lx_port
set vn_band [dict get $switch VN]
set vn_port [list [lindex $vn_band 2] [lindex $vn_band 1] [expr {$ox1 + $reach}] [lindex $vn_band 3]]
lf::rect m2 $vn_port

# gate out to the right
set gate [dict get $switch gate]
set pad [lf::gate_via $gate top [expr {[lindex $gate 2] - 0.25}]]
set g_port [list [lindex $pad 0] [lindex $pad 1] [expr {$ox1 + $reach}] [lindex $pad 3]]
lf::rect m2 $g_port

# ports
proc port_end {box side} {
    lassign $box x0 y0 x1 y1
    if {$side eq "left"} { return [list $x0 $y0 [expr {$x0 + 1.0}] $y1] }
    return [list [expr {$x1 - 1.0}] $y0 $x1 $y1]
}
lf::port LX m2 [port_end $lx_port left]
lf::port VN m2 [port_end $vn_port right]
lf::port G m2 [port_end $g_port right]
lf::port VLOW m1 $vlow
lassign $vrect_ring rx0 ry0 rx1 ry1
lf::port VRECT m1 [list $rx0 [expr {$ry1 - $tw}] [expr {$rx0 + 4.0}] $ry1]
lf::port VSS m1 [list $ox0 [expr {$oy1 - $tw}] [expr {$ox0 + 4.0}] $oy1]

lf::finish $cell
quit -noprompt
