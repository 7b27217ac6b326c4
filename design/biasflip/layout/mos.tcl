# ---------------------------------------------------------------------------
# mos.tcl  Finger arrays and straps of g5v0d10v5 transistors
# ---------------------------------------------------------------------------

# generator geometry
# Offsets of the first diffusion strip from the generated instance box, as
# the kit generator draws them. LVS catches any drift.
namespace eval lf {
    variable mos_guard_x  0.85
    variable mos_guard_y  0.98
    variable mos_plain_y  0.13
    variable mos_bottom_y 0.31
    variable mos_strip_x  0.03
    variable mos_strip_w  0.23
    variable mos_gate_gap 0.29
}

# nfet array
# Places one generated nfet_g5v0d10v5 of nf fingers at x y and returns its
# diffusion box, instance box and gate pitch. Gate contacts go on the top or
# bottom side. With guard the generator draws its own p+ ring.
proc lf::nfet_array {name x y w l nf guard side} {
    variable grid
    variable mos_guard_x
    variable mos_guard_y
    variable mos_plain_y
    variable mos_bottom_y
    variable mos_gate_gap
    set topc [expr {$side eq "top"}]
    set botc [expr {$side eq "bottom"}]
    set ring [expr {$guard ? 100 : 0}]
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard $guard full_metal 1 topc $topc botc $botc \
             viagb $ring viagt $ring]]
    box values [lf::snap $x]um [lf::snap $y]um [lf::snap $x]um [lf::snap $y]um
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name {*}$parameters
    select cell $name
    set bounds [lmap value [box values] {expr {$value * $grid}}]
    select clear
    set llx [expr {[lindex $bounds 0] + ($guard ? $mos_guard_x : 0)}]
    set lly [expr {[lindex $bounds 1] + ($guard ? $mos_guard_y : $mos_plain_y) \
        + ($botc ? $mos_bottom_y : 0)}]
    set pitch [expr {$l + $mos_gate_gap}]
    return [dict create llx $llx lly $lly \
        urx [expr {$llx + $nf * $pitch + $mos_gate_gap}] ury [expr {$lly + $w}] \
        pitch $pitch nf $nf l $l bounds $bounds]
}

# gate contact bar
# Joins the metal1 pads of gates first to last on the contact side.
proc lf::gate_bar {array side first last} {
    variable mos_gate_gap
    set pitch [dict get $array pitch]
    set llx [expr {[dict get $array llx] + $mos_gate_gap + $first * $pitch + 0.02}]
    set urx [expr {[dict get $array llx] + $mos_gate_gap + $last * $pitch + [dict get $array l] - 0.02}]
    if {$side eq "top"} {
        set lly [expr {[dict get $array ury] + 0.16}]
    } else {
        set lly [expr {[dict get $array lly] - 0.39}]
    }
    set bar [list $llx $lly $urx [expr {$lly + 0.23}]]
    lf::rect m1 $bar
    return $bar
}

# gate bar to metal2
# Drops a via1 at x on a gate bar, growing the pad away from the strips.
proc lf::gate_via {bar side x} {
    lassign $bar llx lly urx ury
    if {$side eq "top"} {
        set pad [list [expr {$x - 0.25}] $lly [expr {$x + 0.25}] [expr {$lly + 0.5}]]
    } else {
        set pad [list [expr {$x - 0.25}] [expr {$ury - 0.5}] [expr {$x + 0.25}] $ury]
    }
    lf::via1 $pad
    return $pad
}

# strip position
proc lf::strip_x {array index} {
    variable mos_strip_x
    variable mos_strip_w
    return [expr {[dict get $array llx] + $mos_strip_x + $index * [dict get $array pitch] + $mos_strip_w / 2.0}]
}

# strip to metal2 band
# Drops a via1 stack on strip index between lly and ury. The metal1 under the
# via is repeated in this cell because Magic checks via enclosure per cell.
proc lf::strip_via {array index lly ury} {
    set center [lf::strip_x $array $index]
    lf::rect m1 [list [expr {$center - 0.13}] [expr {$lly - 0.1}] [expr {$center + 0.13}] [expr {$ury + 0.1}]]
    lf::rect via1 [list [expr {$center - 0.13}] $lly [expr {$center + 0.13}] $ury]
}

# metal2 bands
# Splits height above lly into equal bands, one for each name, edge from the
# ends and gap apart. Returns a dict of name {bottom top}.
proc lf::bands {lly height names edge gap} {
    set count [llength $names]
    set band [expr {($height - 2 * $edge - ($count - 1) * $gap) / $count}]
    set bands [dict create]
    set bottom [expr {$lly + $edge}]
    foreach name $names {
        dict set bands $name [list $bottom [expr {$bottom + $band}]]
        set bottom [expr {$bottom + $band + $gap}]
    }
    return $bands
}

# strips to bands
# Strip i goes to the band named by role i modulo the roles, inset from its
# edges so the via1 stack keeps clear of the neighbouring bands.
proc lf::strap_strips {array bands roles inset} {
    set count [llength $roles]
    for {set strip 0} {$strip <= [dict get $array nf]} {incr strip} {
        lassign [dict get $bands [lindex $roles [expr {$strip % $count}]]] bottom top
        lf::strip_via $array $strip [expr {$bottom + $inset}] [expr {$top - $inset}]
    }
}

# via2 array
proc lf::via2 {box} {
    lf::rect m2 $box
    lf::rect m3 $box
    lf::rect via2 [lf::grow $box -0.1]
}

# ---------------------------------------------------------------------------
# Geometry for the level above
# ---------------------------------------------------------------------------

# Named boxes of a cell go to build/mag/CELL.boxes, so a parent places its
# straps on the child's bands without repeating the child's arithmetic.
proc lf::export_boxes {cell boxes} {
    file mkdir build/mag
    set handle [open build/mag/$cell.boxes w]
    puts $handle $boxes
    close $handle
}

proc lf::import_boxes {cell {dx 0} {dy 0}} {
    set handle [open build/mag/$cell.boxes r]
    set boxes [read $handle]
    close $handle
    dict for {name box} $boxes {
        dict set boxes $name [lf::shift $box $dx $dy]
    }
    return $boxes
}

# BOX moved by dx dy; a ring's width, after the four edges, is kept
proc lf::shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [concat [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]] \
                [lrange $box 4 end]]
}
