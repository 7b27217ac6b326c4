# ---------------------------------------------------------------------------
# mos.tcl  Finger arrays and straps of g5v0d10v5 transistors
# ---------------------------------------------------------------------------

# generator geometry
# Offsets of the first diffusion strip from the generated instance box, as
# the kit generator draws them. LVS catches any drift.
set mos_guard_x     0.85
set mos_guard_y     0.98
set mos_plain_y     0.13
set mos_bottom_y    0.31
set mos_strip_x     0.03
set mos_strip_w     0.23
set mos_gate_gap    0.29

proc um {value} { return "[format %.3f $value]um" }

proc paint_box {layer llx lly urx ury} {
    box [um $llx] [um $lly] [um $urx] [um $ury]
    paint $layer
}

proc label_box {name layer llx lly urx ury {direction inout}} {
    box [um $llx] [um $lly] [um $urx] [um $ury]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    port $name class $direction
    port $name use signal
}

# nfet array
# Places one generated nfet_g5v0d10v5 of nf fingers at x y and returns its
# diffusion box and gate pitch. Gate contacts go on the top or bottom side.
proc nfet_array {name x y w l nf guard side} {
    global mos_guard_x mos_guard_y mos_plain_y mos_bottom_y mos_gate_gap
    set topc [expr {$side eq "top"}]
    set botc [expr {$side eq "bottom"}]
    set ring [expr {$guard ? 100 : 0}]
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard $guard full_metal 1 topc $topc botc $botc \
             viagb $ring viagt $ring]]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name {*}$parameters
    select cell $name
    set bounds [box values]
    select clear
    set llx [expr {[lindex $bounds 0] * 0.005 + ($guard ? $mos_guard_x : 0)}]
    set lly [expr {[lindex $bounds 1] * 0.005 + ($guard ? $mos_guard_y : $mos_plain_y) \
        + ($botc ? $mos_bottom_y : 0)}]
    set pitch [expr {$l + $mos_gate_gap}]
    return [dict create llx $llx lly $lly \
        urx [expr {$llx + $nf * $pitch + $mos_gate_gap}] ury [expr {$lly + $w}] \
        pitch $pitch nf $nf l $l \
        box_llx [expr {[lindex $bounds 0] * 0.005}] box_lly [expr {[lindex $bounds 1] * 0.005}] \
        box_urx [expr {[lindex $bounds 2] * 0.005}] box_ury [expr {[lindex $bounds 3] * 0.005}]]
}

# gate contact bar
# Joins the metal1 pads of gates first to last on the contact side.
proc gate_bar {array side first last} {
    global mos_gate_gap
    set pitch [dict get $array pitch]
    set llx [expr {[dict get $array llx] + $mos_gate_gap + $first * $pitch + 0.02}]
    set urx [expr {[dict get $array llx] + $mos_gate_gap + $last * $pitch + [dict get $array l] - 0.02}]
    if {$side eq "top"} {
        set lly [expr {[dict get $array ury] + 0.16}]
    } else {
        set lly [expr {[dict get $array lly] - 0.39}]
    }
    paint_box metal1 $llx $lly $urx [expr {$lly + 0.23}]
    return [list $llx $lly $urx [expr {$lly + 0.23}]]
}

# strip position
proc strip_x {array index} {
    global mos_strip_x mos_strip_w
    return [expr {[dict get $array llx] + $mos_strip_x + $index * [dict get $array pitch] + $mos_strip_w / 2.0}]
}

# strip to metal2 band
# Drops a via1 stack on strip index between lly and ury.
proc strip_via {array index lly ury} {
    set center [strip_x $array $index]
    paint_box metal1 [expr {$center - 0.13}] [expr {$lly - 0.1}] [expr {$center + 0.13}] [expr {$ury + 0.1}]
    paint_box via1 [expr {$center - 0.13}] $lly [expr {$center + 0.13}] $ury
}

# save and report
# Writes the .mag into build/mag and the GDS into build/gds, named by cell.
proc save_cell {cell} {
    set root [pwd]
    file mkdir build/mag build/gds
    cd build/mag
    save $cell
    cd $root
    gds write build/gds/$cell.gds
    drc on
    select top cell
    drc check
    drc catchup
    set errors [drc listall why]
    puts "$cell DRC errors: [llength $errors]"
    foreach {why boxes} $errors { puts "  [llength $boxes] x $why  first [lindex $boxes 0]" }
    quit -noprompt
}
