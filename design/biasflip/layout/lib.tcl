# ---------------------------------------------------------------------------
# lib.tcl  Shared Magic procedures of the biasflip layouts
# ---------------------------------------------------------------------------
# Coordinates and widths are in um, snapped to the 5 nm grid, and a box is
# {llx lly urx ury}. A tap ring's box is the outer edge of its diffusion, and
# its metal1 covers the whole tap, so a ring proc returns {llx lly urx ury w}.
# KIND is mv (mvpsd and mvnsd, the default) or lv (psd and nsd).
#
# rules used, in um
#   licon 0.17, tap enclosure 0.12 (licon.7), diff enclosure 0.04 and
#   0.06 one way (licon.5a/c), li enclosure 0.08 one way (li.5),
#   metal1 enclosure of mcon 0.03 and 0.06 one way (m1.4/5),
#   nwell width 0.84 (nwell.1), nwell enclosure of n tap 0.18 lv,
#   0.33 mv (difftap.10/19), p+ tap to nwell 0.13 (difftap.11),
#   mv n+ tap in nwell to p+ tap 0.76 (difftap.20),
#   nwell over the deep n-well edge 0.4 outside, 1.03 inside (dnwell),
#   deep n-well width 3.0 (dnwell.2), spacing 6.3 (dnwell.3).

namespace eval lf {
    variable grid        0.005
    variable tap_enc     0.12
    variable diff_enc_x  0.08
    variable diff_enc_y  0.06
    variable mcon_enc    0.06
    variable via1_enc    0.09
    variable nwell_enc   [dict create lv 0.18 mv 0.33]
    variable nwell_min   0.84
    variable dnw_out     0.40
    variable dnw_in      1.03
    variable ptap_nwell  0.13
    variable ptap_ntap   [dict create lv 0.27 mv 0.76]
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

# Round X (um) to the manufacturing grid
proc lf::snap {x} {
    variable grid
    return [expr {round($x / $grid) * $grid}]
}

# BOX grown by D on every side
proc lf::grow {box d} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

# Paint LAYER over BOX
proc lf::rect {layer box} {
    lassign [lmap v $box {lf::snap $v}] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "lf::rect: empty box {$box} for $layer"
    }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint LAYER as a ring of width W whose outer edge is BOX
proc lf::frame {layer box w} {
    lassign $box x0 y0 x1 y1
    lf::rect $layer [list $x0 $y0 $x1 [expr {$y0 + $w}]]
    lf::rect $layer [list $x0 [expr {$y1 - $w}] $x1 $y1]
    lf::rect $layer [list $x0 $y0 [expr {$x0 + $w}] $y1]
    lf::rect $layer [list [expr {$x1 - $w}] $y0 $x1 $y1]
}

# Via1 array over BOX, with metal1 and metal2 enclosing it
proc lf::via1 {box} {
    variable via1_enc
    lf::rect m1 $box
    lf::rect m2 $box
    lf::rect via1 [lf::grow $box -$via1_enc]
}

# ---------------------------------------------------------------------------
# Tap rings
# ---------------------------------------------------------------------------

# Contacted tap ring: diffusion TAP, contact CONT, li, mcon, metal1.
# BOX outer edge of the tap, W tap width (at least 0.41).
proc lf::tap_frame {tap cont box w} {
    variable tap_enc
    variable mcon_enc
    if {[lf::snap $w] < [lf::snap [expr {2 * $tap_enc + 0.17}]]} {
        error "lf::tap_frame: ring width $w under [expr {2 * $tap_enc + 0.17}]"
    }
    lf::frame $tap  $box $w
    lf::frame $cont [lf::grow $box -$tap_enc] [expr {$w - 2 * $tap_enc}]
    lf::frame li    $box $w
    lf::frame mcon  [lf::grow $box -$mcon_enc] [expr {$w - 2 * $mcon_enc}]
    lf::frame m1    $box $w
    return [concat $box $w]
}

# p+ tap ring in the substrate or in an isolated p-well.
#   box   outer edge of the p+ tap {llx lly urx ury}
#   w     ring width (>= 0.41)
#   kind  mv (mvpsd, default) or lv (psd)
# Returns the metal1 ring {llx lly urx ury w}.
proc lf::ptap_ring {box w {kind mv}} {
    if {$kind eq "mv"} {
        return [lf::tap_frame mvpsd mvpsc $box $w]
    }
    return [lf::tap_frame psd psc $box $w]
}

# n+ tap ring in an nwell ring.
#   box   outer edge of the n+ tap {llx lly urx ury}
#   w     ring width (>= 0.41)
#   kind  mv (mvnsd, default) or lv (nsd)
#   out   nwell beyond the tap's outer edge (default: the enclosure rule)
#   in    nwell beyond the tap's inner edge (default: the enclosure rule,
#         more where the nwell would be under 0.84 wide, nwell.1)
# Returns the metal1 ring {llx lly urx ury w}.
proc lf::ntap_ring {box w {kind mv} {out {}} {in {}}} {
    variable nwell_enc
    variable nwell_min
    set enc [dict get $nwell_enc $kind]
    if {$out eq {}} { set out $enc }
    if {$in eq {}} { set in [expr {max($enc, $nwell_min - $w - $out)}] }
    if {[lf::snap $out] < $enc || [lf::snap $in] < $enc} {
        error "lf::ntap_ring: nwell enclosure under $enc"
    }
    lf::frame nwell [lf::grow $box $out] [expr {$w + $out + $in}]
    if {$kind eq "mv"} {
        return [lf::tap_frame mvnsd mvnsc $box $w]
    }
    return [lf::tap_frame nsd nsc $box $w]
}

# Deep n-well with the nwell ring over its edge and an n+ tap ring in it.
#   box   deep n-well extent {llx lly urx ury}
#   w     n+ tap ring width (>= 0.41)
#   kind  mv (default) or lv taps
# The nwell ring runs from 0.4 outside the deep n-well edge to at least
# 1.03 inside it; the tap sits in it with the enclosure rule on both sides.
# Returns {m1ring pwell}: the tap's metal1 ring {llx lly urx ury w}, and
# the box in the isolated p-well inside which p+ taps and devices may go:
# the nwell's inner edge less 0.13 (difftap.11) and, for mv, less what
# keeps 0.76 from the mv n+ tap (difftap.20).
proc lf::dnwell {box w {kind mv}} {
    lassign [lf::dnwell_plan $w $kind] tap_out enc in margin
    lassign $box x0 y0 x1 y1
    if {min($x1 - $x0, $y1 - $y0) < 2 * $margin + 0.15} {
        error "lf::dnwell: box {$box} leaves no p-well inside"
    }
    lf::rect dnwell $box
    set tap [lf::grow $box $tap_out]
    set ring [lf::ntap_ring $tap $w $kind $enc $in]
    return [list $ring [lf::grow $box -$margin]]
}

# The deep n-well edge needed round a p-well content box.
#   box   what must fit in the isolated p-well {llx lly urx ury}
#   w     n+ tap ring width, kind as for lf::dnwell
# Returns the deep n-well box to give lf::dnwell.
proc lf::dnwell_around {box w {kind mv}} {
    return [lf::grow $box [lindex [lf::dnwell_plan $w $kind] 3]]
}

# Distances of lf::dnwell, from the deep n-well edge W and KIND:
# {tap_out enc in margin}: n+ tap outer edge outside the deep n-well edge,
# nwell beyond the tap outside and inside, and the p-well box's inset.
proc lf::dnwell_plan {w {kind mv}} {
    variable nwell_enc
    variable dnw_out
    variable dnw_in
    variable ptap_nwell
    variable ptap_ntap
    set enc [dict get $nwell_enc $kind]
    set tap_out [expr {$dnw_out - $enc}]
    set in [expr {max($enc, $dnw_in + $tap_out - $w)}]
    set keep [expr {max($ptap_nwell, [dict get $ptap_ntap $kind] - $in)}]
    set margin [lf::snap [expr {$w + $in + $keep - $tap_out}]]
    return [list $tap_out $enc $in $margin]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# sky130_fd_pr__diode_pw2nd_05v5 over BOX (the n+ diffusion, area and
# perimeter as drawn), contacted all over: licon, li, mcon and metal1.
# Returns the metal1 box of the cathode.
proc lf::ndiode {box} {
    variable diff_enc_x
    variable diff_enc_y
    variable mcon_enc
    lassign $box x0 y0 x1 y1
    lf::rect ndiode $box
    lf::rect ndiodec [list [expr {$x0 + $diff_enc_x}] [expr {$y0 + $diff_enc_y}] \
                          [expr {$x1 - $diff_enc_x}] [expr {$y1 - $diff_enc_y}]]
    lf::rect li $box
    lf::rect mcon [lf::grow $box -$mcon_enc]
    lf::rect m1 $box
    return $box
}

# Diode in the substrate, anode the substrate, in its own p+ tap ring.
#   box   n+ diffusion of the diode {llx lly urx ury}
#   gap   diode to the ring's inner edge
#   w     ring width, kind mv or lv taps
# Returns a dict: cathode (metal1 box), ring (metal1 ring {llx lly urx ury w}).
proc lf::sub_diode {box gap w {kind mv}} {
    set cathode [lf::ndiode $box]
    set ring [lf::ptap_ring [lf::grow $box [expr {$gap + $w}]] $w $kind]
    return [dict create cathode $cathode ring $ring]
}

# Diode in an isolated p-well inside its own deep n-well. The p+ ring of
# the p-well (anode) and the n+ ring of the deep n-well are joined by one
# metal1 ring, so the deep n-well sits on the anode net.
#   box   n+ diffusion of the diode {llx lly urx ury}
#   gap   diode to the p+ ring's inner edge
#   w     width of the p+ and the n+ rings, kind mv or lv taps
# Returns a dict: cathode (metal1 box), anode (metal1 ring {llx lly urx ury
# w}, from the p+ ring's inner edge to the n+ ring's outer edge), dnwell
# (deep n-well box), nwell (outer edge of the nwell ring).
proc lf::iso_diode {box gap w {kind mv}} {
    variable nwell_enc
    set cathode [lf::ndiode $box]
    set pbox [lf::grow $box [expr {$gap + $w}]]
    lf::ptap_ring $pbox $w $kind
    set dnw [lf::dnwell_around $pbox $w $kind]
    set nring [lindex [lf::dnwell $dnw $w $kind] 0]
    set outer [lrange $nring 0 3]
    set width [expr {[lindex $pbox 0] + $w - [lindex $outer 0]}]
    lf::frame m1 $outer $width
    return [dict create cathode $cathode anode [concat $outer $width] dnwell $dnw \
                nwell [lf::grow $outer [dict get $nwell_enc $kind]]]
}

# diode cell geometry
# Shared by bridge and lx_clamp, so the clamp column is a bridge arm.
namespace eval lf {
    variable diode_gap   0.5        ;# diode to its own p+ ring
    variable diode_ring  1.0        ;# tap ring width
    variable diode_sub   1.0        ;# deep n-well edge to a VSS p+ tap
    variable diode_bus   5.0        ;# VRECT metal2 bus width
    variable diode_enc   0.5        ;# bus past the VSS ring
    variable diode_vbar  3.0        ;# VSS metal1 bar under the cell
    variable diode_space 6.3        ;# deep n-well spacing (dnwell.3)
}

# Diode column of a bridge arm, from its left deep n-well edge x, for a diode
# of w by l. The lower diode (VSS to the anode net) sits in the substrate in
# a p+ ring whose bottom edge is y 0. The upper diode (anode net to VRECT)
# sits one VSS tap above it in an isolated p-well inside its own deep n-well,
# both wells on the anode net.
# Returns a dict: low and up (as lf::sub_diode and lf::iso_diode), width
# (the deep n-well's), top (the deep n-well's upper edge).
proc lf::diode_column {x w l {kind mv}} {
    variable diode_gap
    variable diode_ring
    variable diode_sub
    set margin [expr {$diode_gap + $diode_ring + [lindex [lf::dnwell_plan $diode_ring $kind] 3]}]
    set x0 [expr {$x + $margin}]
    set x1 [expr {$x0 + $w}]

    set ly0 [expr {$diode_gap + $diode_ring}]
    set ly1 [expr {$ly0 + $l}]
    set uy0 [expr {$ly1 + $diode_gap + $diode_ring + $diode_sub + $margin}]
    set uy1 [expr {$uy0 + $l}]

    set low [lf::sub_diode [list $x0 $ly0 $x1 $ly1] $diode_gap $diode_ring $kind]
    set up  [lf::iso_diode [list $x0 $uy0 $x1 $uy1] $diode_gap $diode_ring $kind]
    return [dict create low $low up $up width [expr {$w + 2 * $margin}] top [expr {$uy1 + $margin}]]
}

# Frame of a diode cell whose columns span x 0 to width and y 0 to top: a
# VSS p+ ring round them that shares the lower rings' bottom side, a VSS
# metal1 bar under it, and a VRECT metal2 bus above it.
# Returns a dict: outer (the ring's outer edge), vrect and vss (the bus and
# the bar).
proc lf::diode_frame {width top {kind mv}} {
    variable diode_ring
    variable diode_sub
    variable diode_bus
    variable diode_enc
    variable diode_vbar
    set reach [expr {$diode_sub + $diode_ring}]
    set outer [list -$reach 0 [expr {$width + $reach}] [expr {$top + $reach}]]
    lf::ptap_ring $outer $diode_ring $kind
    lassign $outer x0 y0 x1 y1

    set vrect [list $x0 [expr {$y1 + $diode_enc}] $x1 [expr {$y1 + $diode_enc + $diode_bus}]]
    lf::rect m2 $vrect
    set vss [list $x0 -$diode_vbar $x1 $diode_ring]
    lf::rect m1 $vss
    return [dict create outer $outer vrect $vrect vss $vss]
}

# Lower cathode to upper anode ring on metal2, and the upper cathode up to
# the VRECT bus. Returns a metal2 box on the anode net, below the ring.
proc lf::diode_straps {column vrect} {
    variable diode_ring
    set low [dict get $column low]
    set up  [dict get $column up]
    lassign [dict get $low cathode] x0 y0 x1 y1
    lassign [dict get $up anode] ax0 ay0 ax1 ay1 aw
    lf::via1 [dict get $low cathode]
    lf::rect m2 [list $x0 $y0 $x1 [expr {$ay0 + $aw}]]
    lf::via1 [list $x0 $ay0 $x1 [expr {$ay0 + $aw}]]

    lassign [dict get $up cathode] ux0 uy0 ux1 uy1
    lf::via1 [dict get $up cathode]
    lf::rect m2 [list $ux0 $uy0 $ux1 [lindex $vrect 3]]
    return [list $x0 [expr {$ay0 - 3 * $diode_ring}] $x1 [expr {$ay0 - $diode_ring}]]
}

# ---------------------------------------------------------------------------
# Ports and output
# ---------------------------------------------------------------------------

# Port label NAME on LAYER over BOX, numbered in call order from 1.
# Magic's port command fails when called from a namespace, hence uplevel.
proc lf::port {name layer box} {
    variable port_index
    if {![info exists port_index]} { set port_index 0 }
    incr port_index
    lassign [lmap v $box {lf::snap $v}] x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select area label
    uplevel #0 [list port make $port_index]
    uplevel #0 [list port class inout]
    select clear
}

# Open CELL as the edit cell, empty
proc lf::start {cell} {
    variable port_index
    set port_index 0
    load $cell -silent
    select top cell
    if {[box width] > 0} {
        erase
        erase labels
    }
    select clear
}

# Save CELL to build/mag and write build/gds, relative to the working
# directory (the project root)
proc lf::finish {cell} {
    file mkdir build/mag build/gds
    select top cell
    # save under a path would rename the cell to that path
    set root [pwd]
    cd build/mag
    save $cell
    # generated device cells must be on disk for the level above
    writeall force
    cd $root
    gds write build/gds/$cell.gds
    drc style drc(full)
    box grow c 10um
    drc check
    drc catchup
    puts "lf::finish: $cell, [llength [concat {*}[dict values [drc listall why]]]] Magic DRC errors"
}
