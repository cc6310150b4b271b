# emmtone_cal_switch.tcl: layout of gm_in's calibration switch, the four devices that the
# schematic xschem/emmtone_ota_in.sch adds to the input OTA (m_cal_pass, m_cal_off and the
# inverter m_cal_invp / m_cal_invn), drawn in Magic with the PDK's device generators as a
# small block that the core places beside emmtone_ota_in. It uses the OTA script's helpers:
# source layout/emmtone_ota.tcl first.
#
# Use: emmtone_cal_switch_draw emmtone_cal_switch
# creates the cell and draws it completely; it writes no file. It returns a dict: width,
# height and pins {name {x1 y1 x2 y2}} in um, computed from the sizes below.
#
# Cell (lower-left corner at 0 0), with the sizes below: 8.205 x 12.30 um.
# Pins, each a labelled met2 rectangle on the cell edge:
#   vdd   along the top edge, full width       vss  along the bottom edge, full width
#   nb_sw left edge (to gm_in's nb pin: the tails' gates)
#   nb    right edge (the core's nb track)     cal  right edge (the core's cal track)
# The core lays the cell's nb_sw pin level with gm_in's nb pin and joins the two with one
# straight met2 piece; the core's vss and vdd met3 tracks cross the cell and drop their
# via2 on its straps.
#
# Floorplan, bottom to top: vss strap; p+ tap ring round the NMOS row (m_cal_pass,
# m_cal_off, m_cal_invn, left to right; nb and nb_sw tracks below the row, cal and calb
# tracks above it); n-well with an n+ tap ring round m_cal_invp; vdd strap. cal and calb
# rise outside both rings, right of them, on met1.
# Layers: li, met1 (device stripes, risers, the two verticals), met2 (tracks, pins, straps).

# ---- SIZES: read from the schematic (xschem/emmtone_ota_in.sch), {W L} in um -------------
# pass: m_cal_pass, nb to nb_sw, gate calb; off: m_cal_off, nb_sw to vss, gate cal;
# invn, invp: the inverter making calb from cal. One finger each.
set emmtone_cal_switch_sizes {pass {1 0.5} off {0.42 0.5} invn {0.42 0.5} invp {0.42 0.5}}

proc emmtone_cal_switch_draw {cellname {sizes ""}} {
    set ns ::emmtone_ota
    if {$sizes eq ""} { set sizes $::emmtone_cal_switch_sizes }
    if {[lsearch -exact [cellname list allcells] $cellname] >= 0} {
        error "emmtone_cal_switch_draw: cell $cellname exists already in this session"
    }
    cellname create $cellname
    load $cellname
    set ${ns}::vias {}
    set gap [set ${ns}::gap]
    set cring [set ${ns}::cring]
    set pinlen [set ${ns}::pinlen]
    set pinw [set ${ns}::pinw]
    set ndev sky130_fd_pr__nfet_01v8
    set pdev sky130_fd_pr__pfet_01v8
    lassign [dict get $sizes pass] aW aL
    lassign [dict get $sizes off] oW oL
    lassign [dict get $sizes invn] nW nL
    lassign [dict get $sizes invp] pW pL

    # ---- WIDTHS ---------------------------------------------------------------------------
    # The NMOS row, bounding boxes gap apart, sets the rings' width; the PMOS ring is as
    # wide, so both rings share their sides' x.
    set rowW 0
    foreach {w l} [list $aW $aL $oW $oL $nW $nL] {
        set rowW [expr {$rowW + [dict get [${ns}::mos_geom $ndev $w $l 1 top] width]}]
    }
    set rowW [expr {$rowW + 2 * $gap}]
    set xL 0.865
    set xR [expr {$xL + $rowW + 2 * $cring}]
    # calb and cal verticals outside the rings' right side, then the right pins.
    set x_calb [expr {$xR + 0.6}]
    set x_cal [expr {$x_calb + 0.7}]
    set xE [${ns}::snap [expr {$x_cal + $pinlen}]]

    # ---- NMOS REGION: y from the bottom -----------------------------------------------------
    # vss strap 0..1 on the p+ ring's bottom side; nb and nb_sw tracks clear of the strap.
    set yP0 0.5
    set y_nb 1.5
    set y_nbsw [expr {$y_nb + 0.8}]
    set yrow [expr {$y_nbsw + 0.55}]
    set py1 0
    foreach {w l} [list $aW $aL $oW $oL $nW $nL] {
        set py1 [expr {max($py1, [dict get [${ns}::mos_geom $ndev $w $l 1 top] py1])}]
    }
    set y_cal [expr {$yrow + $py1 + 0.55}]
    set y_calb [expr {$y_cal + 0.8}]
    set yP1 [expr {$y_calb + 0.85}]

    # ---- PMOS REGION ------------------------------------------------------------------------
    # Room below the row for the gate's via, as in the OTA's one-row loads.
    set yN0 [expr {$yP1 + 2.0}]
    set yup [expr {$yN0 + 1.3}]
    set ytop [expr {$yup + [dict get [${ns}::mos_geom $pdev $pW $pL 1 bot] height]}]
    set yN1 [expr {$ytop + $cring}]
    set yE [${ns}::snap [expr {$yN1 + 0.5}]]

    # ---- RINGS AND STRAPS -----------------------------------------------------------------
    # p+ tap ring (vss) round the NMOS, n-well with an n+ tap ring (vdd) round the PMOS, the
    # OTAs' convention; straps in met2 stitched to the rings' met1 by a row of via1.
    set pins [${ns}::rings_and_straps $xL $xR $yP0 $yP1 $yN0 $yN1 $xE $yE]

    # ---- NMOS ROW: m_cal_pass, m_cal_off, m_cal_invn ----------------------------------------
    # Gates on top. Stripes, left to right: pass nb | nb_sw, off nb_sw | vss, invn vss | calb.
    set x [expr {$xL + $cring}]
    foreach {dev w l} [list pass $aW $aL off $oW $oL invn $nW $nL] {
        set g($dev) [${ns}::place_mos m_cal_$dev $ndev $w $l 1 top $x $yrow]
        set x [expr {[dict get $g($dev) x1] + $gap}]
    }
    lassign [dict get $g(pass) stripes] s_nb s_sw1
    lassign [dict get $g(off) stripes] s_sw2 s_vss1
    lassign [dict get $g(invn) stripes] s_vss2 s_calb
    # nb: the pass's outer stripe down to its track, out to the right edge.
    ${ns}::paint_box m1 [expr {$s_nb - 0.115}] [expr {$y_nb - 0.16}] [expr {$s_nb + 0.115}] [dict get $g(pass) dy0]
    ${ns}::via1 $s_nb $y_nb
    ${ns}::track [expr {$s_nb - 0.16}] $xE $y_nb
    dict set pins nb [${ns}::pin nb 3 [expr {$xE - $pinlen}] [expr {$y_nb - $pinw / 2}] $xE [expr {$y_nb + $pinw / 2}]]
    # nb_sw: the two inner stripes down to their track, out to the left edge.
    foreach {dev sx} [list pass $s_sw1 off $s_sw2] {
        ${ns}::paint_box m1 [expr {$sx - 0.115}] [expr {$y_nbsw - 0.16}] [expr {$sx + 0.115}] [dict get $g($dev) dy0]
        ${ns}::via1 $sx $y_nbsw
    }
    ${ns}::track 0 [expr {$s_sw2 + 0.16}] $y_nbsw
    dict set pins nb_sw [${ns}::pin nb_sw 4 0 [expr {$y_nbsw - $pinw / 2}] $pinlen [expr {$y_nbsw + $pinw / 2}]]
    # vss: straight down to the ring's met1, across both tracks (which pass over on met2).
    foreach {dev sx} [list off $s_vss1 invn $s_vss2] {
        ${ns}::paint_box m1 [expr {$sx - 0.115}] [expr {$yP0 + 0.2}] [expr {$sx + 0.115}] [dict get $g($dev) dy0]
    }
    # cal: one met1 bar over m_cal_off's and m_cal_invn's gate pads, a riser at m_cal_invn's
    # centre up to the cal track, out to the right edge across the calb vertical.
    # The bar is straight only if both gates' pads are level: the two devices' W must agree.
    if {abs([dict get $g(off) py0] - [dict get $g(invn) py0]) > 0.001} {
        error "emmtone_cal_switch_draw: m_cal_off and m_cal_invn differ in W ($oW, $nW): their gate pads are not level"
    }
    lassign [${ns}::gate_bar [list [list A $g(off) 1] [list B $g(invn) 1]]] bx0 bx1
    set xr_cal [expr {([dict get $g(invn) x0] + [dict get $g(invn) x1]) / 2}]
    ${ns}::paint_box m1 [expr {$xr_cal - 0.15}] [dict get $g(invn) py0] [expr {$xr_cal + 0.15}] $y_cal
    ${ns}::via1 $xr_cal $y_cal
    ${ns}::track [expr {$xr_cal - 0.16}] $xE $y_cal
    ${ns}::via1 $x_cal $y_cal
    dict set pins cal [${ns}::pin cal 5 [expr {$xE - $pinlen}] [expr {$y_cal - $pinw / 2}] $xE [expr {$y_cal + $pinw / 2}]]
    # calb: m_cal_pass's gate pad rises to the calb track; m_cal_invn's drain leaves across
    # its diffusion on met2; both end on the calb vertical.
    set pd [dict get $g(pass) pads]
    ${ns}::paint_box m1 [lindex $pd 0 0] [dict get $g(pass) py0] [lindex $pd end 1] [dict get $g(pass) py1]
    set xr_calb [expr {([dict get $g(pass) x0] + [dict get $g(pass) x1]) / 2}]
    ${ns}::paint_box m1 [expr {$xr_calb - 0.15}] [dict get $g(pass) py0] [expr {$xr_calb + 0.15}] $y_calb
    ${ns}::via1 $xr_calb $y_calb
    ${ns}::track [expr {$xr_calb - 0.16}] [expr {$x_calb + 0.16}] $y_calb
    ${ns}::via1 $x_calb $y_calb
    set y_invn [expr {([dict get $g(invn) dy0] + [dict get $g(invn) dy1]) / 2}]
    ${ns}::via1 $s_calb $y_invn
    ${ns}::track [expr {$s_calb - 0.16}] [expr {$x_calb + 0.16}] $y_invn
    ${ns}::via1 $x_calb $y_invn

    # ---- PMOS: m_cal_invp ---------------------------------------------------------------------
    # Gate below the diffusion: a tab down to the gate track, out to the cal vertical; the
    # source stripe up to the n+ ring (vdd), the drain across the diffusion to calb.
    set gp [${ns}::place_mos m_cal_invp $pdev $pW $pL 1 bot [expr {$xL + $cring}] $yup]
    lassign [dict get $gp stripes] s_vdd s_calbp
    set y_pg [expr {$yup - 0.45}]
    set pd [dict get $gp pads]
    ${ns}::paint_box m1 [lindex $pd 0 0] [expr {$y_pg - 0.16}] [lindex $pd end 1] [dict get $gp py1]
    set xg [expr {([lindex $pd 0 0] + [lindex $pd end 1]) / 2}]
    ${ns}::via1 $xg $y_pg
    ${ns}::track [expr {$xg - 0.16}] [expr {$x_cal + 0.16}] $y_pg
    ${ns}::via1 $x_cal $y_pg
    ${ns}::paint_box m1 [expr {$s_vdd - 0.115}] [dict get $gp dy1] [expr {$s_vdd + 0.115}] $yN1
    set y_pd [expr {([dict get $gp dy0] + [dict get $gp dy1]) / 2}]
    ${ns}::via1 $s_calbp $y_pd
    ${ns}::track [expr {$s_calbp - 0.16}] [expr {$x_calb + 0.16}] $y_pd
    ${ns}::via1 $x_calb $y_pd

    # ---- VERTICALS: cal and calb outside the rings, from the NMOS tracks to the PMOS ones ----
    ${ns}::vwire $x_calb [expr {$y_invn - 0.16}] [expr {$y_pd + 0.16}]
    ${ns}::vwire $x_cal [expr {$y_cal - 0.16}] [expr {$y_pg + 0.16}]

    select top cell
    return [dict create width $xE height $yE pins $pins]
}
