# ---------------------------------------------------------------------------
# flip_switch.tcl  Back-to-back flip switch in the VLOW p-well
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. params.tcl]
source [file join $here lib.tcl]
source [file join $here mos.tcl]

set cell flip_switch
lf::start $cell

# finger array
# Strips run LX CS VN CS LX ..., so every common-source strip is shared by
# one finger of each transistor and the two halves get equal widths.
set fingers  [expr {2 * $switch_fingers}]
set finger_w [expr {double($switch_w) / $switch_fingers}]
set array    [lf::nfet_array switch 0 0 $finger_w $switch_l $fingers 1 top]

set llx [dict get $array llx]
set urx [dict get $array urx]
set lly [dict get $array lly]

# metal2 bands
set bands [lf::bands $lly $finger_w {LX CS VN} 0.5 1.0]
dict for {net span} $bands {
    lf::rect m2 [list $llx [lindex $span 0] $urx [lindex $span 1]]
}

# strips to bands
lf::strap_strips $array $bands {LX CS VN CS} 0.2

# ports
set gate [lf::gate_bar $array top 0 [expr {$fingers - 1}]]
foreach net {LX VN} {
    lassign [dict get $bands $net] bottom top
    lf::port $net m2 [list $llx $bottom [expr {$llx + 2}] $top]
}
lf::port G m1 $gate
set ring_lly [expr {[lindex [dict get $array bounds] 3] - 0.44}]
lf::port VLOW m1 [list [expr {$llx + 1}] $ring_lly [expr {$llx + 3}] [expr {$ring_lly + 0.23}]]

set boxes [dict create bounds [dict get $array bounds] gate $gate \
    ring_top [list [expr {$llx - 0.5}] $ring_lly [expr {$urx + 0.5}] [expr {$ring_lly + 0.23}]]]
dict for {net span} $bands {
    dict set boxes $net [list $llx [lindex $span 0] $urx [lindex $span 1]]
}
lf::export_boxes $cell $boxes

lf::finish $cell
quit -noprompt
