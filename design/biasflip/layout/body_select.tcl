# ---------------------------------------------------------------------------
# body_select.tcl  Cross-coupled body selector in the VLOW p-well
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. params.tcl]
source [file join $here lib.tcl]
source [file join $here mos.tcl]

set cell body_select
set tw   1.0                        ;# p+ ring width
set gap  0.8                        ;# devices to ring
lf::start $cell

# two arrays
# The LX side has its gates (VN) on top and the VN side its gates (LX) at
# the bottom, so each gate reaches its metal2 band without a crossing.
set finger_w [expr {double($select_w) / $select_fingers}]
set lx_side  [lf::nfet_array select_lx 0 0 $finger_w $select_l $select_fingers 0 top]
set vn_x     [expr {[lindex [dict get $lx_side bounds] 2] + 1.5}]
set vn_side  [lf::nfet_array select_vn $vn_x -$lf::mos_bottom_y $finger_w $select_l $select_fingers 0 bottom]

set lly [dict get $lx_side lly]
set llx [dict get $lx_side llx]
set urx [dict get $vn_side urx]

# metal2 bands
set bands [lf::bands $lly $finger_w {LX VLOW VN} 0.2 0.3]

# strips to bands
lf::strap_strips $lx_side $bands {LX VLOW} 0.15
lf::strap_strips $vn_side $bands {VN VLOW} 0.15

# gates to bands
set last [expr {$select_fingers - 1}]
set top_bar [lf::gate_bar $lx_side top 0 $last]
set top_pad [lf::gate_via $top_bar top [expr {([lindex $top_bar 0] + [lindex $top_bar 2]) / 2}]]
lf::rect m2 [list [lindex $top_pad 0] [lindex [dict get $bands VN] 0] [lindex $top_pad 2] [lindex $top_pad 3]]
set bottom_bar [lf::gate_bar $vn_side bottom 0 $last]
set bottom_pad [lf::gate_via $bottom_bar bottom [expr {([lindex $bottom_bar 0] + [lindex $bottom_bar 2]) / 2}]]
lf::rect m2 [list [lindex $bottom_pad 0] [lindex $bottom_pad 1] [lindex $bottom_pad 2] [lindex [dict get $bands LX] 1]]

# p+ ring on VLOW
set content [list $llx [expr {[lindex $bottom_pad 1] - 0.2}] $urx [expr {[lindex $top_pad 3] + 0.2}]]
set ring [lf::ptap_ring [lf::grow $content [expr {$gap + $tw}]] $tw]
set ring_x0 [lindex $ring 0]
set ring_x1 [lindex $ring 2]

dict for {net span} $bands {
    lassign $span bottom top
    if {$net eq "VLOW"} {
        lf::rect m2 [list $ring_x0 $bottom $urx $top]
        lf::via1 [list [expr {$ring_x0 + 0.1}] $bottom [expr {$ring_x0 + $tw - 0.1}] $top]
    } else {
        lf::rect m2 [list $llx $bottom $ring_x1 $top]
    }
}

# ports
foreach net {LX VN} {
    lassign [dict get $bands $net] bottom top
    lf::port $net m2 [list [expr {$ring_x1 - 1}] $bottom $ring_x1 $top]
}
lassign [dict get $bands VLOW] bottom top
lf::port VLOW m2 [list $ring_x0 $bottom [expr {$ring_x0 + $tw}] $top]

set boxes [dict create ring $ring]
dict for {net span} $bands {
    dict set boxes $net [list $ring_x0 [lindex $span 0] $ring_x1 [lindex $span 1]]
}
lf::export_boxes $cell $boxes

lf::finish $cell
quit -noprompt
