# emmtone_ota.tcl: layout of the three OTA cells of emmtone (emmtone_ota, emmtone_ota_q,
# emmtone_ota_in), drawn in Magic with the PDK's device generators (sky130A).
#
# Use: source this file in a Magic session with the sky130A technology, then
#   emmtone_ota_draw emmtone_ota      ;# or emmtone_ota_q, emmtone_ota_in
# Each call creates the cell in memory and draws it completely; it writes no file.
# It returns a dict: width, height and pins {name {x1 y1 x2 y2}} in um.
# emmtone_ota_draw_all draws the three cells.
# Write GDS before any `drc check`: after a drc(full) check, Magic 8.3.629 writes the GDS
# without the RPM layer (86/20) and the degeneration extracts as res_generic_po.
#
# Cell frame (um, lower-left corner at 0 0), as drawn from the sizes in the table below
# (a size change moves these; the proc's return value has them exactly):
#   emmtone_ota     38.245 x 50.05
#   emmtone_ota_q   23.545 x 39.41
#   emmtone_ota_in  23.545 x 39.41
# Pins, each a labelled met2 rectangle on the cell edge (x1 y1 x2 y2, um):
#   emmtone_ota     vdd  0 49.05 38.245 50.05     vss  0 0 38.245 1.0
#                   inp  0 22.33 0.6 22.83        inn  0 23.13 0.6 23.63
#                   outp 0 18.44 0.6 18.94        outn 0 19.24 0.6 19.74
#                   cmc  37.645 37.64 38.245 38.14  nb 37.645 3.19 38.245 3.69
#   emmtone_ota_q   vdd  0 38.41 23.545 39.41     vss  0 0 23.545 1.0
#   and _in         inp  0 24.2 0.6 24.7          inn  0 25.0 0.6 25.5
#                   outp 0 21.81 0.6 22.31        outn 0 22.61 0.6 23.11
#                   cmc  22.945 28.7 23.545 29.2  nb 22.945 14.06 23.545 14.56
# Signal pins inp inn outp outn on the left edge, cmc and nb on the right edge, vdd along the
# top edge, vss along the bottom edge (both full width). met3..met5 are free over the cells.
#
# Floorplan of each cell (bottom to top): vss strap; p+ tap ring round the NMOS and the
# degeneration (resistor block, tail row, src_p/src_n tracks, input-pair row, inp/inn
# tracks); n-well with n+ tap ring round the PMOS loads; vdd strap. outp/outn run down the
# left side, outside both rings, from the load rows to the pair row. In emmtone_ota the
# bypass devices m_by_p and m_by_n sit outside the src verticals, at the top of the tail
# row's height, their drains up to the pair's output tracks.
# Layers inside the cells: li, met1 (device stripes and short vertical links), met2
# (horizontal tracks, pins, straps). Nothing above met2.

# ---- Sizes: one line a cell, read from the schematics (xschem/emmtone_ota*.sch) --------------
# load {W L nf}: PMOS loads m_load_n/m_load_p, pfet_01v8
# pair {W L nf split}: input pair m_in_p/m_in_n, nfet_01v8_lvt; split = fingers drawn for each
#   schematic finger (2 in the small cells: W=4 is drawn as two W=2 fingers so that the pair
#   can be interleaved ABBA; W=2 L=1 lvt has a model bin)
# tail {W L nf}: tails m_tail_p/m_tail_n, nfet_01v8
# deg {L units}: degeneration, res_high_po_0p69 units of this L in series from src_p to src_n
# by {W L nf}: optional, emmtone_ota only: the bypass m_by_p/m_by_n, nfet_01v8_lvt, gate on
#   nb, each in parallel with one side of the pair (drain out, source src); nf 2, drawn
#   D S D: the source the middle stripe, the least source area and wiring on src
set emmtone_ota_sizes {
    emmtone_ota    {load {80 2 8} pair {30 1 6 1} tail {40 2 4} deg {7.4 1} by {4 0.5 2}}
    emmtone_ota_q  {load {16 2 2} pair {4 1 1 2}  tail {8 2 2}  deg {7.4 6}}
    emmtone_ota_in {load {16 2 2} pair {4 1 1 2}  tail {8 2 2}  deg {7.4 4}}
}

namespace eval ::emmtone_ota {
    # Spacing between the diffusions of neighbouring units in a row: every unit, dummies
    # included, sees the same neighbour at the same distance, so A and B share one
    # environment (well-proximity, poly density, etch).
    variable gap 0.4
    # Device bounding box to a guard ring's centre line.
    variable cring 0.7
    # met2 track width (a via1 pad is 0.32).
    variable tw 0.3
    # Pins: 0.6 long, 0.5 wide, on the cell edge.
    variable pinlen 0.6
    variable pinw 0.5
}

# Snap to Magic's 5 nm internal grid and format for a box command.
proc ::emmtone_ota::snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc ::emmtone_ota::in_um {v} { return [format %.3fum [snap $v]] }

proc ::emmtone_ota::paint_box {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [in_um $x1] [in_um $y1] [in_um $x2] [in_um $y2]
    paint $layer
}

# via1 centred at (x, y) with 0.32 um square pads on met1 and met2. A via closer than 0.5 um
# to one already on the same track (a pair source over a tail drain, the same net) is merged
# with it into one contact area, which Magic cuts legally.
proc ::emmtone_ota::via1 {x y} {
    variable vias
    # Snap the centre first: snapping the edges of an off-grid centre can leave 0.255 um.
    set x [snap $x]; set y [snap $y]
    set x0 $x; set x1 $x
    foreach v $vias {
        lassign $v vx vy
        if {abs($vy - $y) < 0.01 && abs($vx - $x) < 0.5} {
            set x0 [expr {min($x0, $vx)}]; set x1 [expr {max($x1, $vx)}]
        }
    }
    lappend vias [list $x $y]
    paint_box m1 [expr {$x0 - 0.16}] [expr {$y - 0.16}] [expr {$x1 + 0.16}] [expr {$y + 0.16}]
    paint_box m2 [expr {$x0 - 0.16}] [expr {$y - 0.16}] [expr {$x1 + 0.16}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x0 - 0.13}] [expr {$y - 0.13}] [expr {$x1 + 0.13}] [expr {$y + 0.13}]
}

# Horizontal met2 track centred on y.
proc ::emmtone_ota::track {x1 x2 y} {
    variable tw
    set y [snap $y]
    paint_box m2 $x1 [expr {$y - $tw / 2}] $x2 [expr {$y + $tw / 2}]
}

# Vertical met1 from y1 to y2 centred on x, 0.3 wide.
proc ::emmtone_ota::vwire {x y1 y2} {
    set x [snap $x]
    paint_box m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Labelled met2 pin; its index follows the schematic's port order.
proc ::emmtone_ota::pin {name idx x1 y1 x2 y2} {
    paint_box m2 $x1 $y1 $x2 $y2
    box [in_um $x1] [in_um $y1] [in_um $x2] [in_um $y2]
    label $name FreeSans 0.2 0 0 0 c metal2
    port make $idx
    return [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Geometry of one generated MOS (guard 0, gate contacts on one side only), relative to the
# lower-left corner of its bounding box, as the PDK's generator draws it (checked against
# the bounding box when placed). gatepos "bot": gate contacts below the diffusion; "top": above.
proc ::emmtone_ota::mos_geom {dev w l nf gatepos} {
    set p [string match *pfet* $dev]
    set xm [expr {$p ? 0.18 : 0.0}]
    set width [expr {$nf * $l + ($nf + 1) * 0.29 + 2 * $xm}]
    set height [expr {$w + ($p ? 0.81 : 0.57)}]
    if {$p} {
        if {$gatepos eq "bot"} {
            set dy0 0.5; set py0 0.065
        } else {
            set dy0 0.31; set py0 [expr {$w + 0.515}]
        }
    } else {
        if {$gatepos eq "bot"} {
            set dy0 0.44; set py0 0.05
        } else {
            set dy0 0.13; set py0 [expr {$w + 0.29}]
        }
    }
    set stripes {}
    set pads {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$xm + $k * ($l + 0.29) + 0.145}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x0 [expr {$xm + 0.29 + $k * ($l + 0.29) + 0.02}]
        lappend pads [list $x0 [expr {$x0 + $l - 0.04}]]
    }
    return [dict create width $width height $height dy0 $dy0 dy1 [expr {$dy0 + $w}] \
        py0 $py0 py1 [expr {$py0 + 0.23}] stripes $stripes pads $pads]
}

# Place one generated MOS with its bounding box's lower-left at (x, y); return its geometry
# in cell coordinates.
proc ::emmtone_ota::place_mos {inst dev w l nf gatepos x y} {
    set geo [mos_geom $dev $w $l $nf $gatepos]
    set tc [expr {$gatepos eq "top"}]
    set bc [expr {$gatepos eq "bot"}]
    box [in_um $x] [in_um $y] [in_um $x] [in_um $y]
    magic::gencell sky130::$dev $inst w $w l $l nf $nf guard 0 topc $tc botc $bc
    select cell $inst
    set bb [box values]
    set bw [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}]
    set bh [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]
    if {abs($bw - [dict get $geo width]) > 0.006 || abs($bh - [dict get $geo height]) > 0.006} {
        error "emmtone_ota: $dev w=$w l=$l nf=$nf is $bw x $bh, expected\
            [dict get $geo width] x [dict get $geo height]: the generator changed"
    }
    select clear
    set s {}
    foreach sx [dict get $geo stripes] { lappend s [expr {$x + $sx}] }
    set p {}
    foreach pd [dict get $geo pads] {
        lappend p [list [expr {$x + [lindex $pd 0]}] [expr {$x + [lindex $pd 1]}]]
    }
    return [dict create x0 $x y0 $y x1 [expr {$x + [dict get $geo width]}] \
        y1 [expr {$y + [dict get $geo height]}] \
        dy0 [expr {$y + [dict get $geo dy0]}] dy1 [expr {$y + [dict get $geo dy1]}] \
        py0 [expr {$y + [dict get $geo py0]}] py1 [expr {$y + [dict get $geo py1]}] \
        stripes $s pads $p]
}

# Interleaving pattern for n units a side: ABBA repeated (common centroid), AB if n is 1.
proc ::emmtone_ota::abba {n} {
    if {$n == 1} { return {A B} }
    set pat {}
    for {set i 0} {$i < $n / 2} {incr i} { lappend pat A B B A }
    if {$n % 2} { lappend pat A B }
    return $pat
}

# Width of a row of units: dummies (nf 1) at both ends, the pattern between.
proc ::emmtone_ota::row_width {dev w l unf pattern} {
    variable gap
    set wd [dict get [mos_geom $dev $w $l 1 bot] width]
    set wu [dict get [mos_geom $dev $w $l $unf bot] width]
    set n [llength $pattern]
    set pm [expr {[string match *pfet* $dev] ? 0.36 : 0.0}]
    # Neighbouring bounding boxes are placed gap - (well margins) apart.
    return [expr {2 * $wd + $n * $wu + ($n + 1) * ($gap - $pm)}]
}

# Place a row centred on xc with its bounding boxes starting at y. Returns a list of
# {role geometry nf} for D, pattern..., D.
proc ::emmtone_ota::place_row {prefix dev w l unf pattern gatepos xc y} {
    variable gap
    set pm [expr {[string match *pfet* $dev] ? 0.36 : 0.0}]
    set x [expr {$xc - [row_width $dev $w $l $unf $pattern] / 2}]
    set units {}
    set i 0
    foreach role [concat D $pattern D] {
        set n [expr {$role eq "D" ? 1 : $unf}]
        set geo [place_mos ${prefix}_$i $dev $w $l $n $gatepos $x $y]
        lappend units [list $role $geo $n]
        set x [expr {[dict get $geo x1] + $gap - $pm}]
        incr i
    }
    return $units
}

# The x of the stripes that a row's units of one role would put on one side (src or drn),
# without drawing: the same walk as place_row.
proc ::emmtone_ota::row_stripes {dev w l unf pattern xc role side} {
    variable gap
    set pm [expr {[string match *pfet* $dev] ? 0.36 : 0.0}]
    set x [expr {$xc - [row_width $dev $w $l $unf $pattern] / 2}]
    set out {}
    foreach r [concat D $pattern D] {
        set n [expr {$r eq "D" ? 1 : $unf}]
        set geo [mos_geom $dev $w $l $n bot]
        if {$r eq $role} {
            foreach sx [${side}_stripes $geo $n] { lappend out [expr {$x + $sx}] }
        }
        set x [expr {$x + [dict get $geo width] + $gap - $pm}]
    }
    return $out
}

# Source and drain stripes of a unit: nf 2 is S D S (drain in the middle, shared by both
# fingers: half the drain area on the output or source node); nf 1 is S D, every unit in the
# same orientation.
proc ::emmtone_ota::every_other_stripe {geo nf first} {
    set s [dict get $geo stripes]
    if {$nf == 1} { return [list [lindex $s $first]] }
    set out {}
    for {set k $first} {$k <= $nf} {incr k 2} { lappend out [lindex $s $k] }
    return $out
}
proc ::emmtone_ota::src_stripes {geo nf} { return [every_other_stripe $geo $nf 0] }
proc ::emmtone_ota::drn_stripes {geo nf} { return [every_other_stripe $geo $nf 1] }

# A dummy: gate, source and drain shorted on met1 over the whole unit (netgen drops it).
proc ::emmtone_ota::dummy_blob {geo} {
    set s [dict get $geo stripes]
    set y0 [expr {min([dict get $geo dy0], [dict get $geo py0])}]
    set y1 [expr {max([dict get $geo dy1], [dict get $geo py1])}]
    paint_box m1 [expr {[lindex $s 0] - 0.115}] $y0 [expr {[lindex $s end] + 0.115}] $y1
    return [list $y0 $y1]
}

# Join the gate pads of the non-dummy units with one met1 bar; returns {x0 x1}.
proc ::emmtone_ota::gate_bar {units} {
    set x0 1e9; set x1 -1e9
    foreach un $units {
        lassign $un role geo
        if {$role eq "D"} continue
        foreach pd [dict get $geo pads] {
            set x0 [expr {min($x0, [lindex $pd 0])}]
            set x1 [expr {max($x1, [lindex $pd 1])}]
        }
        set py0 [dict get $geo py0]; set py1 [dict get $geo py1]
    }
    paint_box m1 $x0 $py0 $x1 $py1
    return [list $x0 $x1]
}

# A row's gate bar to a pin on the right edge: a met1 tab down from the first unit's gate
# pads to y, a via1, a met2 track to xE and the pin there. Returns the pin's box.
proc ::emmtone_ota::gate_to_edge {units y xE name idx} {
    variable pinlen
    variable pinw
    lassign [gate_bar $units] bx0 bx1
    set py0 [dict get [lindex $units 1 1] py0]
    paint_box m1 [expr {$bx1 - 0.36}] [expr {$y - 0.16}] $bx1 $py0
    set x [expr {$bx1 - 0.18}]
    via1 $x $y
    track $x $xE $y
    return [pin $name $idx [expr {$xE - $pinlen}] [expr {$y - $pinw / 2}] $xE [expr {$y + $pinw / 2}]]
}

# Guard rings on the PDK's helpers: the box is the ring's centre line; li 0.17 wide, then
# mcon and a 0.4 um met1 ring on top so that met2 tracks cross it and via1 lands on it.
proc ::emmtone_ota::ring_metal {x0 y0 x1 y1} {
    foreach side [list [list $x0 $y0 $x0 $y1] [list $x1 $y0 $x1 $y1] \
                      [list $x0 $y0 $x1 $y0] [list $x0 $y1 $x1 $y1]] {
        lassign $side a b c d
        if {$a == $c} {
            paint_box mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
        } else {
            paint_box mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$b + 0.085}]
        }
        paint_box m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
}
proc ::emmtone_ota::ptap_ring {x0 y0 x1 y1} {
    box [in_um $x0] [in_um $y0] [in_um $x1] [in_um $y1]
    sky130::subconn_guard_draw
    ring_metal $x0 $y0 $x1 $y1
}
proc ::emmtone_ota::nwell_ring {x0 y0 x1 y1} {
    box [in_um $x0] [in_um $y0] [in_um $x1] [in_um $y1]
    sky130::nwell_draw
    ring_metal $x0 $y0 $x1 $y1
}

# A cell's rings and supply straps: the p+ tap ring (vss) round the NMOS region y0..y1, the
# n-well with its n+ tap ring (vdd) round the PMOS region yn0..yn1, and met2 straps 1 um wide
# along the bottom (vss) and the top (vdd), full width xE, stitched to the rings' met1 by a
# row of via1. Returns the straps' pins {vdd {..} vss {..}}.
proc ::emmtone_ota::rings_and_straps {xL xR y0 y1 yn0 yn1 xE yE} {
    ptap_ring $xL $y0 $xR $y1
    nwell_ring $xL $yn0 $xR $yn1
    paint_box via1 [expr {$xL + 0.3}] [expr {$y0 - 0.13}] [expr {$xR - 0.3}] [expr {$y0 + 0.13}]
    paint_box via1 [expr {$xL + 0.3}] [expr {$yn1 - 0.13}] [expr {$xR - 0.3}] [expr {$yn1 + 0.13}]
    return [dict create vdd [pin vdd 1 0 [expr {$yE - 1.0}] $xE $yE] vss [pin vss 2 0 0 $xE 1.0]]
}

# Draw one OTA cell. params: {load {W L nf} pair {W L nf split} tail {W L nf} deg {L units}
# ?by {W L nf}?}; by default read from emmtone_ota_sizes.
proc emmtone_ota_draw {cellname {params ""}} {
    set ns ::emmtone_ota
    if {$params eq ""} { set params [dict get $::emmtone_ota_sizes $cellname] }
    if {[lsearch -exact [cellname list allcells] $cellname] >= 0} {
        error "emmtone_ota_draw: cell $cellname exists already in this session"
    }
    cellname create $cellname
    load $cellname
    set ${ns}::vias {}
    set tw [set ${ns}::tw]
    set cring [set ${ns}::cring]
    set pinlen [set ${ns}::pinlen]
    set pinw [set ${ns}::pinw]

    set pdev sky130_fd_pr__pfet_01v8
    set ndev sky130_fd_pr__nfet_01v8
    set ldev sky130_fd_pr__nfet_01v8_lvt
    set rdev sky130_fd_pr__res_high_po_0p69

    # ---- FINGERS AND UNITS --------------------------------------------------------------
    # A unit is nf 2 (S D S) when a side has a multiple of 4 fingers, else nf 1; a side's
    # units interleave ABBA with the other side's.
    lassign [dict get $params load] lW lL lnf
    lassign [dict get $params pair] iW iL inf isplit
    lassign [dict get $params tail] tW tL tnf
    lassign [dict get $params deg] rL rN
    foreach grp {l i t} {
        set fps [expr {[set ${grp}nf] * ($grp eq "i" ? $isplit : 1)}]
        set ${grp}fw [expr {double([set ${grp}W]) / $fps}]
        set ${grp}unf [expr {$fps % 4 == 0 ? 2 : 1}]
        set ${grp}nu [expr {$fps / [set ${grp}unf]}]
    }
    # Loads: two rows (ABBA over BAAB, a 2-D common centroid) when a side has 4 units or
    # more, so the load block is as wide as the NMOS rows; else one ABBA row.
    set lrows [expr {$lnu >= 4 && $lnu % 4 == 0 ? 2 : 1}]
    if {$lrows == 2} {
        set lpat_up [${ns}::abba [expr {$lnu / 2}]]
        set lpat_lo {}
        foreach r $lpat_up { lappend lpat_lo [expr {$r eq "A" ? "B" : "A"}] }
    } else {
        set lpat_up [${ns}::abba $lnu]
    }
    set ipat [${ns}::abba $inu]
    set tpat [${ns}::abba $tnu]

    # ---- WIDTHS AND THE COMMON AXIS ---------------------------------------------------
    set hw_l [expr {[${ns}::row_width $pdev $lfw $lL $lunf $lpat_up] / 2}]
    set hw_i [expr {[${ns}::row_width $ldev $ifw $iL $iunf $ipat] / 2}]
    set hw_t [expr {[${ns}::row_width $ndev $tfw $tL $tunf $tpat] / 2}]
    # Bypass devices (emmtone_ota only): lvt, nf 2 drawn D S D (the source the middle
    # stripe), one outside each src vertical, at the top of the tail row's height.
    if {[dict exists $params by]} {
        lassign [dict get $params by] bW bL bnf
        if {$bnf != 2} {
            error "emmtone_ota_draw: the bypass nf is $bnf: it is drawn as nf 2 (D S D) only"
        }
        set bfw [expr {double($bW) / $bnf}]
        set bgeo0 [${ns}::mos_geom $ldev $bfw $bL $bnf bot]
        if {[dict get $bgeo0 height] > [dict get [${ns}::mos_geom $ndev $tfw $tL 1 bot] height]} {
            error "emmtone_ota_draw: the bypass finger W $bfw is taller than the tail row"
        }
    }
    # Degeneration: an odd count is a stack of horizontal units (src_p at the top unit's
    # left head, src_n at the bottom unit's right head); an even count stands upright side
    # by side (src_p and src_n at the top heads of the outer units). Either way src_p leaves
    # to the left and src_n to the right, mirror images of each other.
    set rlen [expr {$rL + 4.16}]
    set rhoriz [expr {$rN % 2 == 1}]
    if {$rhoriz} {
        set rw $rlen; set rh [expr {0.69 + ($rN - 1) * 1.17}]
    } else {
        set rw [expr {0.69 + ($rN - 1) * 1.17}]; set rh $rlen
    }
    set hw_r [expr {$rw / 2}]
    # The tail row's offset from the axis: a pair source on src_n (B) and a tail drain on
    # src_p (A) both cross the src band on met1, so they must lie 0.5 apart; the tail row
    # moves by the least multiple of 0.1 um that clears every such pair.
    set psb [${ns}::row_stripes $ldev $ifw $iL $iunf $ipat 0 B src]
    set tda [${ns}::row_stripes $ndev $tfw $tL $tunf $tpat 0 A drn]
    set dxt ""
    foreach k {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10} {
        set d [expr {0.1 * $k}]
        set clear 1
        foreach a $psb { foreach b $tda { if {abs($a - $b - $d) < 0.5} { set clear 0 } } }
        if {$clear} { set dxt $d; break }
    }
    if {$dxt eq ""} { error "emmtone_ota_draw: no tail-row offset within 1 um clears the src band" }
    # src_p / src_n verticals (met1) beside the tail row and the resistor block.
    set hv [expr {max($hw_t + abs($dxt), $hw_r) + 0.65}]
    # Ring half width (centre line): the widest of the rows and the verticals, or the bypass
    # devices outside the verticals (their bounding box 0.65 from a vertical's centre).
    set hr [expr {max($hw_l + $cring, max($hw_i + $cring, $hv + 0.65))}]
    if {[dict exists $params by]} {
        set hr [expr {max($hr, $hv + 0.65 + [dict get $bgeo0 width] + $cring)}]
    }
    # Left of the rings: outn and outp verticals, then the left pins.
    set x_on 0.95
    set x_op 1.65
    set xL 2.6
    set xc [expr {$xL + $hr}]
    set xR [expr {$xc + $hr}]
    set xE [${ns}::snap [expr {$xR + 0.265 + 0.6}]]

    # ---- NMOS region: y from the bottom ---------------------------------------------------
    # vss strap 0..1 on the p+ ring's bottom side.
    set yP0 0.5
    set yres [expr {$yP0 + 1.2}]
    set ytail [expr {$yres + $rh + 1.6}]
    set tgeo0 [${ns}::mos_geom $ndev $tfw $tL 1 bot]
    set ytail_top [expr {$ytail + [dict get $tgeo0 height]}]
    # src band: src_n track (lower), src_p track (upper), 0.8 apart.
    set y_srcn [expr {$ytail_top + 0.55}]
    set y_srcp [expr {$y_srcn + 0.8}]
    set ypair [expr {$y_srcp + 0.55}]
    set igeo0 [${ns}::mos_geom $ldev $ifw $iL 1 top]
    set ypair_top [expr {$ypair + [dict get $igeo0 height]}]
    set y_inp [expr {$ypair_top + 0.55}]
    set y_inn [expr {$y_inp + 0.8}]
    set yP1 [expr {$y_inn + 0.85}]

    # ---- PMOS region --------------------------------------------------------------------
    set yN0 [expr {$yP1 + 2.0}]
    set lgeo0 [${ns}::mos_geom $pdev $lfw $lL 1 bot]
    set lh [dict get $lgeo0 height]
    if {$lrows == 2} {
        set ylo [expr {$yN0 + $cring}]
        set yup [expr {$ylo + $lh + 0.3}]
        set ytop [expr {$yup + $lh}]
    } else {
        # Room below the row for the cmc via.
        set yup [expr {$yN0 + 1.3}]
        set ytop [expr {$yup + $lh}]
    }
    set yN1 [expr {$ytop + $cring}]
    set yE [${ns}::snap [expr {$yN1 + 0.5}]]

    # ---- RINGS AND STRAPS ---------------------------------------------------------------
    # p+ substrate-tap ring round the NMOS and the degeneration, tied to vss; n-well with an
    # n+ tap ring round the loads, tied to vdd. They catch substrate current from the
    # neighbours (switches of the capacitor banks) before it reaches the pair and sources.
    set pins [${ns}::rings_and_straps $xL $xR $yP0 $yP1 $yN0 $yN1 $xE $yE]

    # ---- LOADS --------------------------------------------------------------------------
    set lrowlist {}
    if {$lrows == 2} {
        lappend lrowlist [list lo [${ns}::place_row ml_lo $pdev $lfw $lL $lunf $lpat_lo top $xc $ylo]]
    }
    lappend lrowlist [list up [${ns}::place_row ml_up $pdev $lfw $lL $lunf $lpat_up bot $xc $yup]]
    set outtracks {outn {} outp {}}
    foreach rr $lrowlist {
        lassign $rr which units
        # Sources run straight to the ring's met1 (vdd): up from the upper row, down from
        # the lower row; the gates face each other across the cmc bar between the rows.
        set yring [expr {$which eq "up" ? $yN1 : $yN0}]
        set geo1 [lindex $units 1 1]
        set ymid [expr {([dict get $geo1 dy0] + [dict get $geo1 dy1]) / 2}]
        # Drains: outn (A, m_load_n) and outp (B, m_load_p) tracks across the diffusion.
        set y_tn [expr {$ymid + 0.5}]
        set y_tp [expr {$ymid - 0.5}]
        set xmax 0
        foreach un $units {
            lassign $un role geo n
            if {$role eq "D"} {
                lassign [${ns}::dummy_blob $geo] b0 b1
                set s [dict get $geo stripes]
                if {$which eq "up"} {
                    ${ns}::paint_box m1 [expr {[lindex $s 0] - 0.115}] $b1 [expr {[lindex $s end] + 0.115}] $yring
                } else {
                    ${ns}::paint_box m1 [expr {[lindex $s 0] - 0.115}] $yring [expr {[lindex $s end] + 0.115}] $b0
                }
                continue
            }
            foreach sx [${ns}::src_stripes $geo $n] {
                if {$which eq "up"} {
                    ${ns}::paint_box m1 [expr {$sx - 0.115}] [dict get $geo dy1] [expr {$sx + 0.115}] $yring
                } else {
                    ${ns}::paint_box m1 [expr {$sx - 0.115}] $yring [expr {$sx + 0.115}] [dict get $geo dy0]
                }
            }
            foreach dx [${ns}::drn_stripes $geo $n] {
                ${ns}::via1 $dx [expr {$role eq "A" ? $y_tn : $y_tp}]
                set xmax [expr {max($xmax, $dx)}]
            }
        }
        # Both tracks the same length, from the left verticals to the last drain.
        set xt0 [expr {$x_on - 0.16}]
        set xt1 [expr {$xmax + 0.16}]
        ${ns}::track $xt0 $xt1 $y_tn
        ${ns}::track $xt0 $xt1 $y_tp
        dict lappend outtracks outn $y_tn
        dict lappend outtracks outp $y_tp
        ${ns}::via1 $x_on $y_tn
        ${ns}::via1 $x_op $y_tp
    }
    # cmc: one met1 bar over all load gate contacts, out to the right edge on met2.
    if {$lrows == 2} {
        set ulo [lindex $lrowlist 0 1]
        set uup [lindex $lrowlist 1 1]
        lassign [${ns}::gate_bar $ulo] bx0 bx1
        lassign [${ns}::gate_bar $uup] bx0 bx1
        set ylo_p0 [dict get [lindex $ulo 1 1] py0]
        set yup_p1 [dict get [lindex $uup 1 1] py1]
        ${ns}::paint_box m1 $bx0 $ylo_p0 $bx1 $yup_p1
        set y_cmc [expr {($ylo_p0 + $yup_p1) / 2}]
        set xcmc [expr {$bx1 - 0.2}]
        ${ns}::via1 $xcmc $y_cmc
        ${ns}::track $xcmc $xE $y_cmc
        dict set pins cmc [${ns}::pin cmc 8 [expr {$xE - $pinlen}] [expr {$y_cmc - $pinw / 2}] \
            $xE [expr {$y_cmc + $pinw / 2}]]
    } else {
        dict set pins cmc [${ns}::gate_to_edge [lindex $lrowlist 0 1] [expr {$yup - 0.45}] $xE cmc 8]
    }

    # ---- INPUT PAIR ------------------------------------------------------------------------
    # ABBA with a dummy at each end: the pair's centroid is shared, so a gradient moves both
    # sides alike, and the outer fingers see a finger beside them as the inner ones do.
    set pu [${ns}::place_row mi $ldev $ifw $iL $iunf $ipat top $xc $ypair]
    set geo1 [lindex $pu 1 1]
    set ymid [expr {([dict get $geo1 dy0] + [dict get $geo1 dy1]) / 2}]
    set y_pn [expr {$ymid + 0.4}]
    set y_pp [expr {$ymid - 0.4}]
    set xmax 0
    set gx_a {}; set gx_b {}
    set pair_src_b {}
    foreach un $pu {
        lassign $un role geo n
        if {$role eq "D"} {
            lassign [${ns}::dummy_blob $geo] b0 b1
            # Dummy to the ring's side (vss) on met1; above the output tracks' height where
            # the bypass devices' drain risers pass between the dummy and the ring.
            set s [dict get $geo stripes]
            set yd [expr {[dict exists $params by] ? $ymid + 1.5 : $ymid}]
            if {$yd + 0.3 > [dict get $geo dy1]} {
                error "emmtone_ota_draw: the pair dummy's strap at $yd leaves the dummy"
            }
            if {[dict get $geo x0] < $xc} {
                ${ns}::paint_box m1 $xL [expr {$yd - 0.3}] [lindex $s 0] [expr {$yd + 0.3}]
            } else {
                ${ns}::paint_box m1 [lindex $s end] [expr {$yd - 0.3}] $xR [expr {$yd + 0.3}]
            }
            continue
        }
        # Drains: outn (A, m_in_p) and outp (B, m_in_n) tracks across the diffusion.
        foreach dx [${ns}::drn_stripes $geo $n] {
            ${ns}::via1 $dx [expr {$role eq "A" ? $y_pn : $y_pp}]
            set xmax [expr {max($xmax, $dx)}]
        }
        # Sources: down to src_p (A) or src_n (B) in the band below the row.
        foreach sx [${ns}::src_stripes $geo $n] {
            set yt [expr {$role eq "A" ? $y_srcp : $y_srcn}]
            ${ns}::paint_box m1 [expr {$sx - 0.115}] [expr {$yt - 0.16}] [expr {$sx + 0.115}] [dict get $geo dy0]
            ${ns}::via1 $sx $yt
            if {$role eq "B"} { lappend pair_src_b $sx }
        }
        # Gates: the unit's pads joined, one riser at the unit's centre up to inp (A) or inn (B).
        set pd [dict get $geo pads]
        ${ns}::paint_box m1 [lindex $pd 0 0] [dict get $geo py0] [lindex $pd end 1] [dict get $geo py1]
        set gx [expr {([dict get $geo x0] + [dict get $geo x1]) / 2}]
        set yt [expr {$role eq "A" ? $y_inp : $y_inn}]
        ${ns}::paint_box m1 [expr {$gx - 0.15}] [dict get $geo py0] [expr {$gx + 0.15}] $yt
        ${ns}::via1 $gx $yt
        if {$role eq "A"} { lappend gx_a $gx } else { lappend gx_b $gx }
    }
    # Output tracks of the pair: the same length, from the left edge (pins) to the last drain
    # (or to the right bypass device's drain riser, beyond the pair row).
    set xt1 [expr {$xmax + 0.16}]
    if {[dict exists $params by]} {
        set xby_n [expr {$xc + $hv + 0.65}]
        set xt1 [expr {max($xt1, $xby_n + [lindex [dict get $bgeo0 stripes] end] + 0.16)}]
    }
    ${ns}::track 0 $xt1 $y_pn
    ${ns}::track 0 $xt1 $y_pp
    ${ns}::via1 $x_on $y_pn
    ${ns}::via1 $x_op $y_pp
    dict lappend outtracks outn $y_pn
    dict lappend outtracks outp $y_pp
    # outn and outp verticals outside the rings, from the pair's tracks to the loads' tracks.
    foreach {net x} [list outn $x_on outp $x_op] {
        set ys [dict get $outtracks $net]
        ${ns}::vwire $x [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
    }
    # Input tracks: the same length, from the left edge to the last gate riser.
    set xg1 [expr {[tcl::mathfunc::max {*}[concat $gx_a $gx_b]] + 0.16}]
    ${ns}::track 0 $xg1 $y_inp
    ${ns}::track 0 $xg1 $y_inn
    dict set pins inp [${ns}::pin inp 3 0 [expr {$y_inp - $pinw / 2}] $pinlen [expr {$y_inp + $pinw / 2}]]
    dict set pins inn [${ns}::pin inn 4 0 [expr {$y_inn - $pinw / 2}] $pinlen [expr {$y_inn + $pinw / 2}]]
    dict set pins outp [${ns}::pin outp 5 0 [expr {$y_pp - $pinw / 2}] $pinlen [expr {$y_pp + $pinw / 2}]]
    dict set pins outn [${ns}::pin outn 6 0 [expr {$y_pn - $pinw / 2}] $pinlen [expr {$y_pn + $pinw / 2}]]

    # ---- TAILS ---------------------------------------------------------------------------
    # ABBA with dummies, like the pair: the two tail currents match, so no DC flows in r_deg.
    set tu [${ns}::place_row mt $ndev $tfw $tL $tunf $tpat bot [expr {$xc + $dxt}] $ytail]
    set geo1 [lindex $tu 1 1]
    set y_vss [expr {([dict get $geo1 dy0] + [dict get $geo1 dy1]) / 2}]
    set tail_drn_a {}
    foreach un $tu {
        lassign $un role geo n
        if {$role eq "D"} {
            ${ns}::dummy_blob $geo
            ${ns}::via1 [lindex [dict get $geo stripes] 0] $y_vss
            continue
        }
        # Sources: via1 to the vss track across the diffusion.
        foreach sx [${ns}::src_stripes $geo $n] { ${ns}::via1 $sx $y_vss }
        # Drains: up to src_p (A, m_tail_p) or src_n (B, m_tail_n).
        foreach dx [${ns}::drn_stripes $geo $n] {
            set yt [expr {$role eq "A" ? $y_srcp : $y_srcn}]
            ${ns}::paint_box m1 [expr {$dx - 0.115}] [dict get $geo dy1] [expr {$dx + 0.115}] [expr {$yt + 0.16}]
            ${ns}::via1 $dx $yt
            if {$role eq "A"} { lappend tail_drn_a $dx }
        }
    }
    # A pair source on src_n and a tail drain on src_p both cross the band: they must not meet.
    foreach a $pair_src_b {
        foreach b $tail_drn_a {
            if {abs($a - $b) < 0.5} {
                error "emmtone_ota_draw: pair source at $a and tail drain at $b cross in the src band"
            }
        }
    }
    # vss track out to both sides of the ring.
    ${ns}::track $xL $xR $y_vss
    ${ns}::via1 $xL $y_vss
    ${ns}::via1 $xR $y_vss
    # nb: met1 bar over the tail gate contacts, a tab down, met2 to the right edge.
    dict set pins nb [${ns}::gate_to_edge $tu [expr {$ytail - 0.55}] $xE nb 7]

    # ---- SRC BAND AND DEGENERATION ----------------------------------------------------------
    # src_p and src_n tracks span the same x (each crosses the other's vertical without a via):
    # equal length, equal capacitance; the pole at the sources stays the same on both sides.
    set xvl [expr {$xc - $hv}]
    set xvr [expr {$xc + $hv}]
    ${ns}::track [expr {$xvl - 0.16}] [expr {$xvr + 0.16}] $y_srcp
    ${ns}::track [expr {$xvl - 0.16}] [expr {$xvr + 0.16}] $y_srcn
    ${ns}::via1 $xvl $y_srcp
    ${ns}::via1 $xvr $y_srcn

    box [${ns}::in_um [expr {$xc - $hw_r}]] [${ns}::in_um $yres] [${ns}::in_um [expr {$xc - $hw_r}]] [${ns}::in_um $yres]
    magic::gencell sky130::$rdev r_deg l $rL guard 0 nx $rN
    select cell r_deg
    if {$rhoriz} { rotate 90 }
    move to [${ns}::in_um [expr {$xc - $hw_r}]] [${ns}::in_um $yres]
    select cell r_deg
    set bb [box values]
    select clear
    set rx0 [expr {[lindex $bb 0] * 0.005}]
    set ry0 [expr {[lindex $bb 1] * 0.005}]
    if {abs($rx0 - ($xc - $hw_r)) > 0.006 || abs([lindex $bb 2] * 0.005 - ($xc + $hw_r)) > 0.006} {
        error "emmtone_ota_draw: resistor block is not where expected ($bb)"
    }
    # Head met1 of unit k: horizontal units stack up from y0; upright ones go right from x0.
    # A head spans 0.05..0.64 across the unit and 0.03..2.135 (or rlen-2.135..rlen-0.03) along it.
    set links {}
    if {$rhoriz} {
        for {set k 0} {$k < $rN} {incr k} {
            set ya [expr {$ry0 + $k * 1.17 + 0.05}]
            set hl($k) [list [expr {$rx0 + 0.03}] $ya [expr {$rx0 + 2.135}] [expr {$ya + 0.59}]]
            set hrt($k) [list [expr {$rx0 + $rlen - 2.135}] $ya [expr {$rx0 + $rlen - 0.03}] [expr {$ya + 0.59}]]
        }
        # Top unit: src_p at its left head; the chain snakes down; src_n at the bottom unit's
        # right head (the count is odd).
        set top [expr {$rN - 1}]
        set src_p_head $hl($top)
        set src_n_head $hrt(0)
        for {set k $top} {$k > 0} {incr k -1} {
            set side [expr {($top - $k) % 2 == 0 ? "r" : "l"}]
            if {$side eq "r"} { set a $hrt($k); set b $hrt([expr {$k - 1}]) } else { set a $hl($k); set b $hl([expr {$k - 1}]) }
            ${ns}::paint_box m1 [lindex $b 0] [lindex $b 3] [lindex $a 2] [lindex $a 1]
        }
    } else {
        for {set k 0} {$k < $rN} {incr k} {
            set xa [expr {$rx0 + $k * 1.17 + 0.05}]
            set hb($k) [list $xa [expr {$ry0 + 0.03}] [expr {$xa + 0.59}] [expr {$ry0 + 2.135}]]
            set ht($k) [list $xa [expr {$ry0 + $rlen - 2.135}] [expr {$xa + 0.59}] [expr {$ry0 + $rlen - 0.03}]]
        }
        # Left unit: src_p at its top head; the chain snakes right; src_n at the right unit's
        # top head (the count is even).
        set src_p_head $ht(0)
        set src_n_head $ht([expr {$rN - 1}])
        for {set k 0} {$k < $rN - 1} {incr k} {
            if {$k % 2 == 0} { set a $hb($k); set b $hb([expr {$k + 1}]) } else { set a $ht($k); set b $ht([expr {$k + 1}]) }
            ${ns}::paint_box m1 [lindex $a 2] [lindex $a 1] [lindex $b 0] [lindex $b 3]
        }
    }
    # Head to vertical on met2; both verticals reach the lower of the two stubs, so they are
    # the same length.
    set ystub {}
    foreach {hd xv} [list $src_p_head $xvl $src_n_head $xvr] {
        set hx [expr {([lindex $hd 0] + [lindex $hd 2]) / 2}]
        set hy [expr {([lindex $hd 1] + [lindex $hd 3]) / 2}]
        ${ns}::via1 $hx $hy
        ${ns}::via1 $xv $hy
        ${ns}::track [expr {min($hx, $xv)}] [expr {max($hx, $xv)}] $hy
        lappend ystub $hy
    }
    set yvb [expr {[tcl::mathfunc::min {*}$ystub] - 0.16}]
    ${ns}::vwire $xvl $yvb [expr {$y_srcp + 0.16}]
    ${ns}::vwire $xvr $yvb [expr {$y_srcn + 0.16}]

    # ---- BYPASS (emmtone_ota only) ---------------------------------------------------------
    # m_by_p left of the src_p vertical, m_by_n right of the src_n vertical, mirror images
    # about the cell's axis, each between its vertical and the ring, bounding box top level
    # with the tail row's. Each is D S D (nf 2) with the gate contacts below:
    #  - source, the middle stripe: up over the inner drain stripe's end and across to its
    #    own side's src vertical right beside it, one short met1 jumper (the only src metal
    #    the device adds);
    #  - drains, the outer stripes: joined on met2 across the device, then the outermost one
    #    up on met1 between the pair row and the ring to the pair's output track (outn left,
    #    outp right), away from every src wire: it crosses no src track and runs along none;
    #  - gate: the pads joined, the outer pad's tab down on met1 beside the ring to the tail
    #    gate bar's height, met2 across to the bar's end (nb).
    if {[dict exists $params by]} {
        set bwd [dict get $bgeo0 width]
        set yby [expr {$ytail_top - [dict get $bgeo0 height]}]
        set gby_p [${ns}::place_mos m_by_p $ldev $bfw $bL $bnf bot [expr {$xvl - 0.65 - $bwd}] $yby]
        set gby_n [${ns}::place_mos m_by_n $ldev $bfw $bL $bnf bot [expr {$xvr + 0.65}] $yby]
        # The tail gate bar's ends (the first and the last non-dummy pad) and its height.
        set tpads {}
        foreach un $tu {
            lassign $un role geo
            if {$role ne "D"} { lappend tpads {*}[dict get $geo pads] }
        }
        set tgeo1 [lindex $tu 1 1]
        set yg [expr {([dict get $tgeo1 py0] + [dict get $tgeo1 py1]) / 2}]
        set xg_l [expr {([lindex $tpads 0 0] + [lindex $tpads 0 1]) / 2}]
        set xg_r [expr {([lindex $tpads end 0] + [lindex $tpads end 1]) / 2}]
        foreach {geo out in xv yt xg} [list \
                $gby_p 0 end $xvl $y_pn $xg_l \
                $gby_n end 0 $xvr $y_pp $xg_r] {
            set s [dict get $geo stripes]
            set dy0 [dict get $geo dy0]; set dy1 [dict get $geo dy1]
            # Source jumper, 0.2 wide, 0.14 above the drain stripes' ends (and 0.18 under the
            # src_n via on the right vertical).
            set sx [lindex $s 1]
            set yj [expr {$dy1 + 0.14}]
            ${ns}::paint_box m1 [expr {$sx - 0.115}] $dy1 [expr {$sx + 0.115}] [expr {$yj + 0.2}]
            ${ns}::paint_box m1 $sx $yj $xv [expr {$yj + 0.2}]
            # Drains: met2 across the device at mid height, the outer stripe up to the track.
            set ym [expr {($dy0 + $dy1) / 2}]
            set xo [lindex $s $out]
            set xi [lindex $s $in]
            ${ns}::via1 $xo $ym
            ${ns}::via1 $xi $ym
            ${ns}::track [expr {min($xo, $xi)}] [expr {max($xo, $xi)}] $ym
            ${ns}::paint_box m1 [expr {$xo - 0.115}] $dy1 [expr {$xo + 0.115}] [expr {$yt + 0.16}]
            ${ns}::via1 $xo $yt
            # Gate: pads joined, the outer pad's tab down, met2 to the tail gate bar's end.
            set pds [dict get $geo pads]
            ${ns}::paint_box m1 [lindex $pds 0 0] [dict get $geo py0] [lindex $pds end 1] [dict get $geo py1]
            set pd [lindex $pds $out]
            set gx [expr {([lindex $pd 0] + [lindex $pd 1]) / 2}]
            ${ns}::vwire $gx [expr {$yg - 0.16}] [dict get $geo py1]
            ${ns}::via1 $gx $yg
            ${ns}::via1 $xg $yg
            ${ns}::track [expr {min($gx, $xg) - 0.16}] [expr {max($gx, $xg) + 0.16}] $yg
        }
    }

    select top cell
    return [dict create width $xE height $yE pins $pins]
}

proc emmtone_ota_draw_all {} {
    set out {}
    foreach c {emmtone_ota emmtone_ota_q emmtone_ota_in} {
        dict set out $c [emmtone_ota_draw $c]
    }
    return $out
}
