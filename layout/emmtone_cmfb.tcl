# emmtone_cmfb: layout of the resistive-sense common-mode feedback cell, drawn in Magic
# with the PDK's device generators. LVS reference: build/netlist/emmtone_cmfb.spice.
#
# Use: source this file in a Magic session (sky130A tech), then
#   emmtone_cmfb_draw emmtone_cmfb
# creates the cell and draws it completely; it writes no files.
#
# Cell (origin at the lower-left corner), with the sizes below:
#   84.46 x 107.10 um
# Pins (labelled shapes on the cell edge, um from the origin):
#   vss   metal1  bottom strap   x 0..84.46      y 0..0.90   (and side straps x 0..0.75 and
#                                                             83.71..84.46, y 0..87.85)
#   vdd   metal1  top strap      x 0..84.46      y 106.20..107.10
#   outp  metal3  top edge       x 2.23..6.23    y 91.90..107.10    (bottom plate of c_bp)
#   outn  metal3  top edge       x 78.23..82.23  y 91.90..107.10    (bottom plate of c_bn)
#   vcm   metal3  right edge     x 57.16..84.46  y 66.70..68.70     (bottom plate of c_s)
#   nb    metal2  right edge     x 83.46..84.46  y 105.37..105.63
#   cmc   metal2  right edge     x 83.46..84.46  y 104.77..105.03
# After the draw, emmtone_cmfb::size holds {width height} and emmtone_cmfb::pins a dict
# name -> {layer x1 y1 x2 y2} (um), computed from the sizes below, for the core's script.
# The core places the cell with outp/outn toward its node pair (top edge), bias and cmc
# wired from the right edge, supplies abutted or strapped along the top and bottom edges.
# The right edge carries cmc: two copies must not abut right edge to right edge.
# Everything is drawn in li, metal1, metal2, metal3 (MIM bottom plates, outp/outn/vcm
# tabs) and metal4 (MIM top plates and the sns straps between them); no metal4 or metal5
# is drawn over a transistor.
#
# Floorplan, bottom to top:
#   - the sense resistor field (100 strips of 0.35 um poly at 0.83 um pitch) in a p+ guard
#     ring, with c_s (28 x 28) over the top of its middle (an 80 x 80 slot kept for it);
#   - a wiring channel above the resistor heads (chain links in metal2);
#   - c_bp (7 x 7) at the top-left corner and c_bn at the top-right corner, mirror images
#     about the cell's vertical axis, each at the bottom of a 17 x 17 slot, with the
#     transistors between them: an NMOS row in a p+ guard ring, then the PMOS m_dc in an
#     n-well with an n+ tap ring, and c_y beside it.

namespace eval emmtone_cmfb {
    # --- SIZES: the schematic's; change them here, everything below is computed from them ---
    variable r_len 1000.0      ;# L of each r_p*/r_n* segment (um)
    variable r_nx 12           ;# strips a segment snake; 8 x 12 strips + dummies = 82.5 um
                               ;# wide, 83.6 um tall: a square field under c_s's slot
    variable r_ofs 2.73        ;# Magic extracts nx*l - 2.73 um for a 12-strip snake (measured)
    variable r_dummy 2         ;# dummy strips at each end of the field (a 2-strip snake, vss)
    variable cs_w 28.0         ;# c_s, sns to vcm (80 until the CM start fix)
    variable cb_w 7.0          ;# c_bp, c_bn, sns to outp/outn (17 until the CM start fix, 6 until M1)
    variable cs_slot 80.0      ;# the square over the field that c_s may fill (top aligned)
    variable cb_slot 17.0      ;# the corner squares that c_bp, c_bn may fill (bottom aligned)
    variable cy_w 11.0         ;# c_y, y to vdd
    variable k_w 1.0           ;# m_kp1/2, m_kn1/2 (lvt)
    variable k_l 0.5
    variable sr_w 4.0          ;# m_s, m_r (lvt), each drawn as two W/2 halves (ABBA)
    variable sr_l 1.0
    variable t_w 4.0           ;# m_t
    variable t_l 2.0
    variable fb_w 8.0          ;# m_fb, two fingers
    variable fb_l 2.0
    variable fb_nf 2
    variable f_w 4.0           ;# m_f
    variable f_l 0.5
    variable dc_w 8.0          ;# m_dc (pfet), two fingers
    variable dc_l 3.6
    variable dc_nf 2

    # --- GENERATOR FACTS: fixed by sky130A.tcl in Magic 8.3 ---
    variable r_pitch 0.83      ;# strip pitch of a res_high_po_0p35 snake
    variable r_head 2.16       ;# length of its contact head
}

# Snap to the 5 nm grid and print as Magic wants it.
proc emmtone_cmfb::s {v} {
    return [format "%.3f" [expr {round($v / 0.005) * 0.005}]]
}

proc emmtone_cmfb::rect {layer x1 y1 x2 y2} {
    box [s [expr {min($x1, $x2)}]]um [s [expr {min($y1, $y2)}]]um \
        [s [expr {max($x1, $x2)}]]um [s [expr {max($y1, $y2)}]]um
    paint $layer
}

# Wires: horizontal at height y from x1 to x2, vertical at x from y1 to y2, width w.
proc emmtone_cmfb::hw {layer y x1 x2 {w 0.26}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}
proc emmtone_cmfb::vw {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# Vias centred at (x, y). metal1 runs vertically and metal2 horizontally in this cell, so
# each via's extra enclosure lies along its wires.
proc emmtone_cmfb::v1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc emmtone_cmfb::v2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc emmtone_cmfb::v3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Tap ring with outer corners (x1, y1), (x2, y2): 0.17 um of tap and li, contacts along the
# sides, plain tap at the corners (as the PDK's generators draw their guard rings).
proc emmtone_cmfb::ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psubdiff; set cont psubdiffcont} else {set diff nsubdiff; set cont nsubdiffcont}
    set t 0.17
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
    }
    rect $cont [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] [expr {$y1 + $t}]
    rect $cont [expr {$x1 + 0.48}] [expr {$y2 - $t}] [expr {$x2 - 0.48}] $y2
    rect $cont $x1 [expr {$y1 + 0.485}] [expr {$x1 + $t}] [expr {$y2 - 0.485}]
    rect $cont [expr {$x2 - $t}] [expr {$y1 + 0.485}] $x2 [expr {$y2 - 0.485}]
}

# li-to-metal1 contact strip over a ring side (x1..x2 by y1..y2 of li, 0.17 um across).
proc emmtone_cmfb::mc {x1 y1 x2 y2} {
    rect viali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

# One cell definition from a generator; its instances are placed with getcell.
proc emmtone_cmfb::device {gen params} {
    box 0um 0um 0um 0um
    eval magic::gencell sky130::$gen emmtone_cmfb_tmp $params
    select cell emmtone_cmfb_tmp
    set def [instance list celldef emmtone_cmfb_tmp]
    delete
    return $def
}

# Place an instance of def with its origin at (x, y) and name it.
proc emmtone_cmfb::place {def name x y {orient 0}} {
    set inst [getcell $def $orient child 0 0 parent [s $x]um [s $y]um]
    select cell $inst
    identify $name
    select clear
}

proc emmtone_cmfb::label_pin {name layer x1 y1 x2 y2 index} {
    variable pins
    dict set pins $name [list $layer [s $x1] [s $y1] [s $x2] [s $y2]]
    rect $layer $x1 $y1 $x2 $y2
    box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

proc emmtone_cmfb_draw {cellname} {
    namespace eval emmtone_cmfb [list draw_cell $cellname]
}

proc emmtone_cmfb::draw_cell {cellname} {
    variable r_len; variable r_nx; variable r_ofs; variable r_dummy
    variable cs_w; variable cb_w; variable cy_w; variable cs_slot; variable cb_slot
    variable k_w; variable k_l; variable sr_w; variable sr_l; variable t_w; variable t_l
    variable fb_w; variable fb_l; variable fb_nf; variable f_w; variable f_l
    variable dc_w; variable dc_l; variable dc_nf
    variable r_pitch; variable r_head

    variable pins
    variable size
    set pins [dict create]

    load $cellname
    select top cell
    set oldsnap [snap]
    set oldunits [lindex [units] 0]
    units internal
    snap internal                           ;# coordinates on the 5 nm grid

    # ================= SENSE RESISTOR FIELD =================
    # 8 snakes of r_nx strips, all drawn alike and in the same orientation (heads at the top),
    # plus a 2-strip dummy snake at each end, all at one strip pitch, so that every active
    # strip has a poly neighbour on both sides. Column order, left to right:
    #   r_p1 r_n4 r_n3 r_p2 r_n2 r_p3 r_p4 r_n1
    # p at columns {0,3,5,6}, n at {7,4,2,1} = 7 - p: the n chain is the mirror image of
    # the p chain about the cell's vertical axis, the two have the same centroid and the
    # same second moment, so a linear or a quadratic gradient across the field moves both
    # sides alike and turns no differential signal into common mode. outp enters at the
    # left edge (r_p1), outn at the mirrored right edge (r_n1); both chains end on sns.
    set rs [expr {round(($r_len + $r_ofs) / $r_nx / 0.01) * 0.01}]
    set ns [expr {2 * $r_dummy + 8 * $r_nx}]
    set xs0 0.97                            ;# left edge of strip 0: ring (0.30..0.47) + 0.5
    set ys0 0.97                            ;# bottom of the strips: ring (0.30..0.47) + 0.5
    set ys1 [expr {$ys0 + $rs}]             ;# top of the strips (heads)
    set xf1 [expr {$xs0 + ($ns - 1) * $r_pitch + 0.35}]
    set W [expr {$xf1 + 0.5 + 0.17 + 0.3}]
    set xc [expr {$W / 2}]
    set cbh [expr {$cb_w / 2 + 0.93}]       ;# half width of c_bp's (c_bn's) bottom plate
    set cbx [expr {0.30 + $cbh}]            ;# c_bp's centre: its plate at the left edge
    set yfr [expr {$ys1 + 0.5 + 0.17}]      ;# top of the field's guard ring
    # strip k: left edge xs0 + k*pitch; centre of a snake's strip k
    proc ::emmtone_cmfb::sx {k} "expr {$xs0 + \$k * $r_pitch + 0.175}"

    set rdef [device sky130_fd_pr__res_high_po_0p35 [list l $rs w 0.35 snake 1 nx $r_nx guard 0]]
    set ddef [device sky130_fd_pr__res_high_po_0p35 [list l $rs w 0.35 snake 1 nx $r_dummy guard 0]]
    set half [expr {(($r_nx - 1) * $r_pitch + 0.35) / 2}]
    set dhalf [expr {(($r_dummy - 1) * $r_pitch + 0.35) / 2}]
    set ymid [expr {$ys0 + $rs / 2}]
    set order {r_p1 r_n4 r_n3 r_p2 r_n2 r_p3 r_p4 r_n1}
    for {set j 0} {$j < 8} {incr j} {
        set k0 [expr {$r_dummy + $j * $r_nx}]
        place $rdef [lindex $order $j] [expr {$xs0 + $k0 * $r_pitch + $half}] $ymid v
    }
    place $ddef r_dummy_l [expr {$xs0 + $dhalf}] $ymid v
    place $ddef r_dummy_r [expr {$xs0 + ($ns - $r_dummy) * $r_pitch + $dhalf}] $ymid v
    # The snakes are flattened into the cell: Magic then writes one resistor implant (RPM)
    # over the whole field. Left as instances, each snake gets its own implant outline, and
    # the notches between neighbours break rpm.1a (width) and rpm.2 (spacing).
    foreach n [concat $order r_dummy_l r_dummy_r] {flatten -doinplace $n}

    # p+ guard ring round the field (the resistors' body, vss), tied along its whole length
    # to the vss straps in metal1: bottom strap and one strap up each side.
    ring p 0.30 0.30 [expr {$W - 0.30}] $yfr
    rect metal1 0 0 $W 0.90
    set ytp [expr {$yfr + 0.55}]            ;# channel tracks (below)
    set ytn [expr {$ytp + 0.60}]
    set yts [expr {$ytn + 0.60}]
    set yv [expr {$yts + 0.75}]             ;# vss line to the NMOS ring
    rect metal1 0 0 0.75 [expr {$yv + 0.15}]
    rect metal1 [expr {$W - 0.75}] 0 $W [expr {$yv + 0.15}]
    mc 0.78 0.30 [expr {$W - 0.78}] 0.47
    mc 0.30 0.79 0.47 [expr {$yfr - 0.79}]
    mc [expr {$W - 0.47}] 0.79 [expr {$W - 0.30}] [expr {$yfr - 0.79}]

    # Heads: mcon and a metal1 landing on every contact head.
    set hy0 [expr {$ys1 - $r_head}]
    set heads {}
    for {set j 0} {$j < 8} {incr j} {
        lappend heads [expr {$r_dummy + $j * $r_nx}] [expr {$r_dummy + $j * $r_nx + $r_nx - 1}]
    }
    foreach k [concat $heads [list 0 [expr {$r_dummy - 1}] [expr {$ns - $r_dummy}] [expr {$ns - 1}]]] {
        set x [sx $k]
        rect viali [expr {$x - 0.095}] [expr {$hy0 + 0.085}] [expr {$x + 0.095}] [expr {$ys1 - 0.09}]
        rect metal1 [expr {$x - 0.13}] [expr {$hy0 + 0.02}] [expr {$x + 0.13}] [expr {$ys1 - 0.02}]
    }
    # Dummy heads to the side vss straps.
    rect metal1 0 [expr {$hy0 + 0.02}] [expr {[sx [expr {$r_dummy - 1}]] + 0.13}] [expr {$ys1 - 0.02}]
    rect metal1 [expr {[sx [expr {$ns - $r_dummy}]] - 0.13}] [expr {$hy0 + 0.02}] $W [expr {$ys1 - 0.02}]

    # Channel: three metal2 tracks above the field's ring; metal1 stubs rise from the heads.
    #   tp: p links r_p1-r_p2, r_p2-r_p3, r_p3-r_p4;  tn: the mirrored n links;
    #   ts: sns, from the end of r_n4 (column 1, left head) to the end of r_p4 (column 6,
    #       right head).
    proc ::emmtone_cmfb::hl {j} "expr {$r_dummy + \$j * $r_nx}"
    proc ::emmtone_cmfb::hr {j} "expr {$r_dummy + \$j * $r_nx + $r_nx - 1}"
    foreach {ka kb y} [list [hr 0] [hl 3] $ytp  [hr 3] [hl 5] $ytp  [hr 5] [hl 6] $ytp \
                            [hl 7] [hr 4] $ytn  [hl 4] [hr 2] $ytn  [hl 2] [hr 1] $ytn \
                            [hl 1] [hr 6] $yts] {
        set xa [sx $ka]; set xb [sx $kb]
        vw metal1 $xa $hy0 $y; v1 $xa $y
        vw metal1 $xb $hy0 $y; v1 $xb $y
        hw metal2 $y [expr {min($xa, $xb) - 0.16}] [expr {max($xa, $xb) + 0.16}]
    }

    # ================= TRANSISTORS =================
    # vss line (metal2) from the side straps to the NMOS ring, above the channel.
    hw metal2 $yv 0 $W 0.30
    v1 0.375 $yv
    v1 [expr {$W - 0.375}] $yv

    # NMOS row, in one p+ ring; diffusion centre line yc. Left to right:
    #   m_kp1 m_kp2 | dummy m_s m_r m_r m_s dummy | m_t m_fb m_f | m_kn2 m_kn1
    # m_s/m_r: each split in two W/2 halves, ABBA (common centroid on one line), all four in
    # one orientation, a dummy gate on each side (vss); both pairs of clamps at the ends,
    # the n clamps the mirror image of the p clamps about the cell's axis.
    # Heights: hn is the half height of the tallest top-contact device; the ring's bottom
    # sits on the vss line, the sns and vcm tracks above it, then the row.
    set srh [expr {$sr_w / 2}]
    set fbw [expr {$fb_w / $fb_nf}]
    set hn [expr {max($k_w, $t_w, $fbw, $f_w, $srh) / 2}]
    set yrb [expr {$yv - 0.10}]
    set yc [expr {$yrb + max(3.17, $hn + 1.17, $srh / 2 + 1.72)}]
    set yrt [expr {$yc + $hn + 0.80}]       ;# ring top side (inner edge)
    set gap 0.90
    # widths of the bounding boxes (generator: nf fingers of pitch L + 0.29, 0.145 at the ends)
    proc ::emmtone_cmfb::bw {l nf} {expr {$nf * ($l + 0.29) + 0.29}}
    set row [list kp1 $k_l 1 kp2 $k_l 1 dl $sr_l 1 sa $sr_l 1 ra $sr_l 1 rb $sr_l 1 \
                  sb $sr_l 1 dr $sr_l 1 t $t_l 1 fb $fb_l $fb_nf f $f_l 1 kn2 $k_l 1 kn1 $k_l 1]
    set total [expr {-$gap}]
    foreach {n l nf} $row {set total [expr {$total + [bw $l $nf] + $gap}]}
    set x [expr {$xc - $total / 2}]
    foreach {n l nf} $row {
        set w [bw $l $nf]
        set cx($n) [expr {$x + $w / 2}]
        set x [expr {$x + $w + $gap}]
    }
    # the n clamps exactly mirror the p clamps
    set cx(kn1) [expr {$W - $cx(kp1)}]
    set cx(kn2) [expr {$W - $cx(kp2)}]
    set xr0 [expr {$cx(kp1) - [bw $k_l 1] / 2 - 0.45 - 0.17}]
    set xr1 [expr {$W - $xr0}]
    ring p $xr0 $yrb $xr1 [expr {$yrt + 0.17}]

    # gate contacts: clamps, m_t, m_fb, m_f at the top (tracks above), the pair and its
    # dummies at the bottom (sns and vcm tracks below). The generator's origin lies 0.155 um
    # above the diffusion centre with top contacts only, 0.155 um below with bottom ones.
    set ktop {guard 0 topc 1 botc 0}
    set kbot {guard 0 topc 0 botc 1}
    set d_k [device sky130_fd_pr__nfet_01v8_lvt [concat [list w $k_w l $k_l nf 1] $ktop]]
    set d_sr [device sky130_fd_pr__nfet_01v8_lvt [concat [list w $srh l $sr_l nf 1] $kbot]]
    set d_t [device sky130_fd_pr__nfet_01v8 [concat [list w $t_w l $t_l nf 1] $ktop]]
    set d_fb [device sky130_fd_pr__nfet_01v8 [concat [list w $fbw l $fb_l nf $fb_nf] $ktop]]
    set d_f [device sky130_fd_pr__nfet_01v8 [concat [list w $f_w l $f_l nf 1] $ktop]]
    foreach {n def nm off} [list kp1 $d_k m_kp1 0.155 kp2 $d_k m_kp2 0.155 kn1 $d_k m_kn1 0.155 \
                kn2 $d_k m_kn2 0.155 dl $d_sr m_dummy_l -0.155 sa $d_sr m_s_a -0.155 \
                ra $d_sr m_r_a -0.155 rb $d_sr m_r_b -0.155 sb $d_sr m_s_b -0.155 \
                dr $d_sr m_dummy_r -0.155 t $d_t m_t 0.155 fb $d_fb m_fb 0.155 f $d_f m_f 0.155] {
        place $def $nm $cx($n) [expr {$yc + $off}]
    }
    # strip (source/drain metal1) x of a one-finger device: left and right
    proc ::emmtone_cmfb::sl {c l} {expr {$c - $l / 2 - 0.145}}
    proc ::emmtone_cmfb::sr {c l} {expr {$c + $l / 2 + 0.145}}

    # rows of metal2 tracks, relative to yc
    set dtl [expr {min(0.5, $srh / 2 - 0.25)}]
    set y_tl   [expr {$yc - $dtl}]
    set y_vdd  $yc
    set y_y    [expr {$yc + $dtl}]
    set y_cmc  [expr {$yc + 1.0}]
    set y_vcm  [expr {$yrb + 0.57}]
    set y_sns  [expr {$y_vcm + 0.6}]
    set y_nb2  [expr {$yrt + 0.70}]
    set y_cmc2 [expr {$y_nb2 + 0.6}]
    set y_y2   [expr {$y_cmc2 + 0.6}]
    set ktopy [expr {$yc + $k_w / 2}]       ;# top of a clamp's diffusion

    # NMOS ring's bottom side in metal1 (vss), joined to the vss line; a gap where sns rises.
    set xsns [expr {($cx(kp1) + $cx(kp2)) / 2}]
    rect metal1 [expr {$xr0 + 0.48}] [expr {$yrb - 0.05}] [expr {$xsns - 0.45}] [expr {$yrb + 0.25}]
    rect metal1 [expr {$xsns + 0.45}] [expr {$yrb - 0.05}] [expr {$xr1 - 0.48}] [expr {$yrb + 0.25}]
    rect viali [expr {$xr0 + 0.60}] $yrb [expr {$xsns - 0.55}] [expr {$yrb + 0.17}]
    rect viali [expr {$xsns + 0.55}] $yrb [expr {$xr1 - 0.60}] [expr {$yrb + 0.17}]
    foreach x [list [expr {$xr0 + 0.8}] [expr {$xr1 - 0.8}] $xc] {v1 $x $yv}

    # --- CLAMPS: m_kp1 (outp diode to sns), m_kp2 (sns diode to outp); mirrored m_kn1/2 ---
    # kp1: left strip outp, gate outp, right strip sns; kp2: left strip sns, gate sns,
    # right strip outp. The gates tie to their left strips (right strips on the n side).
    foreach {a b side} {kp1 kp2 1 kn1 kn2 -1} {
        set la [expr {$side > 0 ? [sl $cx($a) $k_l] : [sr $cx($a) $k_l]}]
        set ra [expr {$side > 0 ? [sr $cx($a) $k_l] : [sl $cx($a) $k_l]}]
        set lb [expr {$side > 0 ? [sl $cx($b) $k_l] : [sr $cx($b) $k_l]}]
        set rb [expr {$side > 0 ? [sr $cx($b) $k_l] : [sl $cx($b) $k_l]}]
        foreach c [list $cx($a) $cx($b)] s [list $la $lb] {
            # gate pad to its strip
            rect metal1 [expr {min($s - 0.115, $c)}] [expr {$ktopy - 0.10}] \
                        [expr {max($s + 0.115, $c)}] [expr {$ktopy + 0.39}]
        }
        # sns: right strip of a to left strip of b, and down to the sns track
        rect metal1 [expr {min($ra, $lb) - 0.115}] [expr {$yc - 0.15}] [expr {max($ra, $lb) + 0.115}] [expr {$yc + 0.15}]
        set xm [expr {($ra + $lb) / 2}]
        vw metal1 $xm $y_sns [expr {$yc + 0.15}]
        v1 $xm $y_sns
        # outp (outn): left strip of a to right strip of b in metal2
        v1 $la $yc
        v1 $rb $yc
    }
    # outp line: from the r_p1 head stub (column 0 left head) to the clamps, and c_bp
    set xop [sx [hl 0]]
    set xon [sx [hr 7]]
    hw metal2 $yc [expr {$xop - 0.16}] [expr {[sr $cx(kp2) $k_l] + 0.16}]
    hw metal2 $yc [expr {[sl $cx(kn2) $k_l] - 0.16}] [expr {$xon + 0.16}]
    vw metal1 $xop $hy0 $yc; v1 $xop $yc
    vw metal1 $xon $hy0 $yc; v1 $xon $yc
    # sns rises from the channel (ts) through the ring gap to the clamps' sns strap
    vw metal1 $xsns [expr {$ys1 - 1.2}] $y_sns
    v1 $xsns $yts

    # --- PAIR: tl under every source, vdd and y over the drains ---
    foreach n {sa ra rb sb} {v1 [sl $cx($n) $sr_l] $y_tl}
    foreach n {sa sb} {v1 [sr $cx($n) $sr_l] $y_vdd}
    foreach n {ra rb} {v1 [sr $cx($n) $sr_l] $y_y}
    set srpad [expr {$yc - $srh / 2 - 0.16}]    ;# top of a bottom gate pad
    foreach n {sa sb} {vw metal1 $cx($n) [expr {$y_sns - 0.16}] $srpad; v1 $cx($n) $y_sns}
    foreach n {ra rb} {vw metal1 $cx($n) [expr {$y_vcm - 0.16}] $srpad; v1 $cx($n) $y_vcm}
    # dummies: gate, both strips and the ring in one piece of metal1 (vss)
    foreach n {dl dr} {
        rect metal1 [expr {[sl $cx($n) $sr_l] - 0.115}] [expr {$yrb - 0.05}] \
                    [expr {[sr $cx($n) $sr_l] + 0.115}] [expr {$yc + $srh / 2}]
    }
    # --- TAIL AND OUTPUT: m_t (tl, nb, vss), m_fb (vss cmc vss, nb), m_f (cmc, y, vdd) ---
    v1 [sl $cx(t) $t_l] $y_tl
    set fp [expr {$fb_l + 0.29}]
    set fbs0 [expr {$cx(fb) - $fb_nf * $fp / 2}]
    # vss: m_t's right strip and m_fb's outer strips down to the ring's metal1
    set xs [sr $cx(t) $t_l]
    rect metal1 [expr {$xs - 0.115}] [expr {$yrb - 0.05}] [expr {$xs + 0.115}] [expr {$yc - $t_w / 2 + 0.3}]
    for {set i 0} {$i <= $fb_nf} {incr i 2} {
        set xs [expr {$fbs0 + $i * $fp}]
        rect metal1 [expr {$xs - 0.115}] [expr {$yrb - 0.05}] [expr {$xs + 0.115}] [expr {$yc - $fbw / 2 + 0.3}]
    }
    for {set i 1} {$i < $fb_nf} {incr i 2} {v1 [expr {$fbs0 + $i * $fp}] $y_cmc}
    v1 [sl $cx(f) $f_l] $y_cmc
    v1 [sr $cx(f) $f_l] $y_vdd
    # gates up to their tracks: m_t and m_fb to nb, m_f to y
    vw metal1 $cx(t) [expr {$yc + $t_w / 2 + 0.16}] [expr {$y_nb2 + 0.16}]; v1 $cx(t) $y_nb2
    for {set i 0} {$i < $fb_nf} {incr i} {
        set xg [expr {$fbs0 + ($i + 0.5) * $fp}]
        vw metal1 $xg [expr {$yc + $fbw / 2 + 0.16}] [expr {$y_nb2 + 0.16}]; v1 $xg $y_nb2
    }
    vw metal1 $cx(f) [expr {$yc + $f_w / 2 + 0.16}] [expr {$y_y2 + 0.16}]; v1 $cx(f) $y_y2

    # metal2 tracks over and beside the row
    hw metal2 $y_tl [expr {[sl $cx(sa) $sr_l] - 0.16}] [expr {[sl $cx(t) $t_l] + 0.16}]
    hw metal2 $y_vdd [expr {[sr $cx(sa) $sr_l] - 0.16}] [expr {[sr $cx(f) $f_l] + 0.16}]
    hw metal2 $y_y [expr {[sr $cx(ra) $sr_l] - 0.16}] [expr {[sr $cx(rb) $sr_l] + 0.16}]
    hw metal2 $y_cmc [expr {$fbs0 + $fp - 0.16}] [expr {[sl $cx(f) $f_l] + 0.16}]
    hw metal2 $y_sns [expr {$xsns - 0.16}] [expr {$W - $xsns + 0.16}]
    hw metal2 $y_vcm [expr {$cx(ra) - 0.16}] [expr {$cx(rb) + 0.16}]
    # exits from the row in the gaps between devices (metal1 up)
    set xy [expr {($cx(ra) + $cx(rb)) / 2}]             ;# y: between the two m_r halves
    v1 $xy $y_y; vw metal1 $xy $y_y $y_y2; v1 $xy $y_y2
    set xcm [expr {($cx(fb) + [bw $fb_l $fb_nf] / 2 + $cx(f) - [bw $f_l 1] / 2) / 2}]
    v1 $xcm $y_cmc; vw metal1 $xcm $y_cmc $y_cmc2; v1 $xcm $y_cmc2
    set xvd [expr {($cx(dr) + [bw $sr_l 1] / 2 + $cx(t) - [bw $t_l 1] / 2) / 2}]

    # ================= PMOS m_dc, c_y =================
    # m_dc: two fingers, gate contacts at the bottom straight onto cmc; its right gate sits
    # on the cmc exit line. n+ tap ring (vdd) in the n-well, metal1 on three sides.
    set dfp [expr {$dc_l + 0.29}]
    set dcx [expr {$xcm - ($dc_nf / 2.0 - 0.5) * $dfp}]
    set dcw [expr {$dc_w / $dc_nf}]
    set pr0 [expr {$y_y2 + 0.30}]                        ;# ring bottom
    set dcy [expr {$pr0 + 0.17 + 0.35 + 0.44 + $dcw / 2}] ;# diffusion centre
    set pr1 [expr {$dcy + $dcw / 2 + 0.13 + 0.35 + 0.17}] ;# ring top
    set phw [expr {$dc_nf * $dfp / 2 + 0.29 + 0.35 + 0.17}]
    set px0 [expr {$dcx - $phw}]
    set px1 [expr {$dcx + $phw}]
    rect nwell [expr {$px0 - 0.18}] [expr {$pr0 - 0.18}] [expr {$px1 + 0.18}] [expr {$pr1 + 0.18}]
    ring n $px0 $pr0 $px1 $pr1
    set d_dc [device sky130_fd_pr__pfet_01v8 [list w $dcw l $dc_l nf $dc_nf guard 0 topc 0 botc 1]]
    place $d_dc m_dc $dcx [expr {$dcy - 0.18}]          ;# pfet origin: 0.18 um below
    mc $px0 [expr {$pr0 + 0.485}] [expr {$px0 + 0.17}] [expr {$pr1 - 0.485}]
    mc [expr {$px1 - 0.17}] [expr {$pr0 + 0.485}] $px1 [expr {$pr1 - 0.485}]
    mc [expr {$px0 + 0.48}] [expr {$pr1 - 0.17}] [expr {$px1 - 0.48}] $pr1
    # sources (outer strips) to the ring sides
    set dcs0 [expr {$dcx - $dc_nf * $dfp / 2}]
    for {set i 0} {$i <= $dc_nf} {incr i 2} {
        set xs [expr {$dcs0 + $i * $dfp}]
        if {$xs < $dcx} {set xe $px0} else {set xe $px1}
        rect metal1 [expr {min($xs, $xe) - 0.115}] [expr {$dcy + 0.6}] [expr {max($xs, $xe) + 0.115}] [expr {$dcy + 1.2}]
    }
    # gates down to cmc
    set dpad [expr {$dcy - $dcw / 2 - 0.205}]
    for {set i 0} {$i < $dc_nf} {incr i} {
        set xg [expr {$dcs0 + ($i + 0.5) * $dfp}]
        vw metal1 $xg [expr {$y_cmc2 - 0.16}] $dpad
        v1 $xg $y_cmc2
    }
    # cmc and nb leave for the right edge above c_bn, not under it: under its bottom plate
    # they coupled 1.5 and 1.9 fF into outn and none into outp.
    set cbhs [expr {$cb_slot / 2 + 0.93}]
    set xcu [expr {$W - 0.30 - 2 * $cbhs - 4.3}]          ;# 4.3 um left of c_bn's slot
    set xnu [expr {$xcu + 1.0}]
    hw metal2 $y_cmc2 [expr {$dcs0 + 0.5 * $dfp - 0.16}] [expr {$xcu + 0.16}]
    hw metal2 $y_nb2 [expr {$cx(t) - 0.16}] [expr {$xnu + 0.16}]
    hw metal2 $y_y2 [expr {$xy - 0.16}] [expr {$cx(f) + 0.16}]
    # Height: the tallest of c_y's column (its plate starts just under the y track, over
    # the tracks, not over a transistor), the PMOS ring, and c_bp/c_bn (3.8 um over c_s's
    # plate, with the nb and cmc rows and 4 um of outp/outn tab above them).
    set H [expr {max($y_y2 - 0.2 + $cy_w + 0.4 + 0.43, $pr1 + 1.2, \
                     1.5 + $cs_slot + 0.4 + 3.8 + $cb_slot + 0.4 + 4.0)}]
    rect metal1 0 [expr {$H - 0.90}] $W $H
    # the PMOS ring's top side to the vdd strap
    rect metal1 [expr {$dcx - 1.0}] [expr {$pr1 - 0.2}] [expr {$dcx + 1.0}] [expr {$H - 0.5}]
    # vdd from the row (m_s drains, m_f drain) up the gap between the dummy and m_t
    v1 $xvd $y_vdd
    vw metal1 $xvd $y_vdd [expr {$H - 0.5}]
    rect metal1 $xvd [expr {$dcy - 1.2}] [expr {$px0 + 0.17}] [expr {$dcy - 0.6}]

    # c_y (y to vdd), mirrored so that its bottom-plate via3 column faces left, away from
    # the top-plate strap to the right. Bottom plate (vdd) dropped to the vdd strap at its
    # top-left; top plate (y) strapped in metal4 to a metal3 island, then down to the y track
    # and across to m_dc's drain.
    set d_cy [device sky130_fd_pr__cap_mim_m3_1 [list w $cy_w l $cy_w]]
    set cyh [expr {$cy_w / 2 + 0.93}]                    ;# half width of its plate
    set cyx [expr {$xvd - 4.63 - $cyh}]                  ;# plate's right edge 4.63 left of vdd
    set cyy [expr {$H - 0.43 - ($cy_w / 2 + 0.2)}]
    place $d_cy c_y $cyx $cyy h
    set xd2 [expr {$cyx - $cy_w / 2 + 0.11}]             ;# between the via3 column and capm
    v2 $xd2 [expr {$H - 0.85}]
    v1 $xd2 [expr {$H - 0.85}]
    set xi [expr {$cyx + $cyh + 1.9}]                    ;# island centre
    rect metal4 [expr {$cyx + $cy_w / 2 - 1.0}] [expr {$dcy - 0.5}] [expr {$xi + 0.5}] [expr {$dcy + 0.5}]
    rect metal3 [expr {$xi - 0.5}] [expr {$dcy - 0.5}] [expr {$xi + 0.5}] [expr {$dcy + 0.5}]
    v3 $xi $dcy
    v2 $xi $dcy
    vw metal2 $xi $y_y2 [expr {$dcy + 0.14}]
    hw metal2 $dcy [expr {$xi - 0.185}] [expr {$dcx + 0.16}]
    v1 $dcx $dcy

    # ================= MIMs =================
    # c_s over the field, centred on its axis at the top of its slot: its metal3 bottom
    # plate (vcm) faces the strips of r_p2 and r_n2 whole and of r_n3 and r_p3 in part, mirror
    # images of each other, so it loads both sides alike: 7.4 aF per um of strip (Magic's
    # coefficients, a 0.35 um strip among neighbours at 0.83 um pitch, measured on a test
    # field), about 8 fF a side against the PDK's 138 fF of end caps. Magic gives resistor
    # bodies no wiring capacitance, so the extracted netlist does not hold it.
    set d_cs [device sky130_fd_pr__cap_mim_m3_1 [list w $cs_w l $cs_w wmax $cs_w lmax $cs_w]]
    set csy [expr {1.5 + $cs_slot + 0.2 - $cs_w / 2}]   ;# top at the slot's top
    place $d_cs c_s $xc $csy
    set cstop [expr {$csy + $cs_w / 2}]                  ;# top of its capm
    # c_bp, c_bn: alike, mirror images about the cell's axis, at the top corners
    set d_cb [device sky130_fd_pr__cap_mim_m3_1 [list w $cb_w l $cb_w]]
    set cby [expr {1.5 + $cs_slot + 0.4 + 3.8 + $cb_w / 2 + 0.2}] ;# 3.8 um over c_s's slot
    place $d_cb c_bp $cbx $cby
    place $d_cb c_bn [expr {$W - $cbx}] $cby h
    set cbbot [expr {$cby - $cb_w / 2}]                  ;# bottom of their capm
    # outp/outn: bottom plates down to the outp/outn lines, between capm and the via3 column
    set xb2 [expr {$cbx + $cb_w / 2 - 0.73 + 0.62}]
    v2 $xb2 $yc
    v2 [expr {$W - $xb2}] $yc
    # top edge tabs (pins)
    label_pin outp metal3 [expr {$cbx - 2.0}] [expr {$cby + $cb_w / 2}] [expr {$cbx + 2.0}] $H 3
    label_pin outn metal3 [expr {$W - $cbx - 2.0}] [expr {$cby + $cb_w / 2}] [expr {$W - $cbx + 2.0}] $H 4
    # sns top plates: c_bp and c_bn strapped to c_s in metal4 over the channel, and c_s to
    # a metal3 island in the channel that drops to the sns line.
    # Each strap stays inside its cap's plate in x (clear of the bottom plate's via3 strip);
    # a bar above c_s (clear of c_s's own via3 strip) joins both straps, the island column
    # and a drop onto c_s's top plate.
    set sw [expr {min(8.0, $cb_w - 1.0)}]
    foreach x0 [list [expr {$cbx - $sw / 2}] [expr {$W - $cbx - $sw / 2}]] {
        rect metal4 $x0 [expr {$cstop + 0.8}] [expr {$x0 + $sw}] [expr {$cbbot + 1.0}]
    }
    rect metal4 [expr {$cbx - $sw / 2}] [expr {$cstop + 0.8}] [expr {$W - $cbx + $sw / 2}] [expr {$cstop + 1.8}]
    rect metal4 [expr {$xc - 2.0}] [expr {$cstop - 1.0}] [expr {$xc + 2.0}] [expr {$cstop + 1.8}]
    set ysi [expr {$cstop + 0.2 + 1.3 + 0.5}]
    rect metal4 [expr {$xsns - 0.5}] [expr {$cstop + 0.8}] [expr {$xsns + 0.5}] [expr {$ysi + 0.5}]
    rect metal3 [expr {$xsns - 0.5}] [expr {$ysi - 0.5}] [expr {$xsns + 0.5}] [expr {$ysi + 0.5}]
    v3 $xsns $ysi
    v2 $xsns $ysi
    v1 $xsns $ysi
    # vcm: a tab of c_s's plate up to the vcm track, and the pin on the right edge
    set xvc [expr {$xy}]
    rect metal3 [expr {$xvc - 0.5}] [expr {$cstop}] [expr {$xvc + 0.5}] [expr {$y_vcm + 0.3}]
    v2 $xvc $y_vcm
    label_pin vcm metal3 [expr {$xc + $cs_w / 2 + 0.93}] [expr {$csy - 1.0}] $W [expr {$csy + 1.0}] 5

    # ================= PINS =================
    label_pin vdd metal1 0 [expr {$H - 0.90}] $W $H 1
    label_pin vss metal1 0 0 $W 0.90 2
    set ypc [expr {$H - 2.2}]
    set ypn [expr {$H - 1.6}]
    v1 $xcu $y_cmc2; vw metal1 $xcu $y_cmc2 $ypc; v1 $xcu $ypc
    v1 $xnu $y_nb2; vw metal1 $xnu $y_nb2 $ypn; v1 $xnu $ypn
    hw metal2 $ypc [expr {$xcu - 0.16}] $W
    hw metal2 $ypn [expr {$xnu - 0.16}] $W
    label_pin nb metal2 [expr {$W - 1.0}] [expr {$ypn - 0.13}] $W [expr {$ypn + 0.13}] 6
    label_pin cmc metal2 [expr {$W - 1.0}] [expr {$ypc - 0.13}] $W [expr {$ypc + 0.13}] 7

    select top cell
    snap $oldsnap
    units $oldunits
    set size [list [s $W] [s $H]]
}
