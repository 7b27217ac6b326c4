# ---------------------------------------------------------------------------
# flip_switch.tcl  Back-to-back flip switch in the VLOW p-well
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. params.tcl]
source [file join $here mos.tcl]

drc off
snap internal
load flip_switch -silent

# finger array
# Strips run LX CS VN CS LX ..., so every common-source strip is shared by
# one finger of each transistor and the two halves get equal widths.
set fingers [expr {2 * $switch_fingers}]
set finger_w [expr {double($switch_w) / $switch_fingers}]
set array [nfet_array switch 0 0 $finger_w $switch_l $fingers 1 top]

set llx [dict get $array llx]
set urx [dict get $array urx]
set lly [dict get $array lly]
set ury [dict get $array ury]

# gate
set gate [gate_bar $array top 0 [expr {$fingers - 1}]]
label_box G metal1 {*}$gate input

# metal2 bands
set band [expr {($finger_w - 3.0) / 3.0}]
set bands [dict create \
    LX [list [expr {$lly + 0.5}] [expr {$lly + 0.5 + $band}]] \
    CS [list [expr {$lly + 1.5 + $band}] [expr {$lly + 1.5 + 2 * $band}]] \
    VN [list [expr {$lly + 2.5 + 2 * $band}] [expr {$lly + 2.5 + 3 * $band}]]]
dict for {net span} $bands {
    paint_box metal2 $llx {*}[lindex $span 0] $urx {*}[lindex $span 1]
}

# strips to bands
set roles {LX CS VN CS}
for {set strip 0} {$strip <= $fingers} {incr strip} {
    set net [lindex $roles [expr {$strip % 4}]]
    lassign [dict get $bands $net] bottom top
    strip_via $array $strip [expr {$bottom + 0.2}] [expr {$top - 0.2}]
}

# ports
foreach net {LX VN} {
    lassign [dict get $bands $net] bottom top
    label_box $net metal2 $llx $bottom [expr {$llx + 2}] $top
}
set ring_lly [expr {[dict get $array box_ury] - 0.44}]
label_box VLOW metal1 [expr {$llx + 1}] $ring_lly [expr {$llx + 3}] [expr {$ring_lly + 0.23}]

# save
select top cell
port renumber

save_cell flip_switch
