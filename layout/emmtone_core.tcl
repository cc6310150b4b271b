# emmtone_core.tcl: the filter core's layout, drawn in Magic by `make layout` into
# build/layout/emmtone_core.gds; LVS against build/netlist/emmtone_core.spice.
# Floorplan and ports: doc/design-notes.md, Layout.

set here [file dirname [file normalize [info script]]]
file delete -force emmtone_core.gds    ;# no stale GDS if the script stops early
source $here/emmtone_ota.tcl
source $here/emmtone_cmfb.tcl
source $here/emmtone_caparray.tcl
source $here/emmtone_cal_switch.tcl
drc off

set ota [emmtone_ota_draw emmtone_ota]
set ota_q [emmtone_ota_draw emmtone_ota_q]
set ota_in [emmtone_ota_draw emmtone_ota_in]
set calsw [emmtone_cal_switch_draw emmtone_cal_switch]
emmtone_cmfb_draw emmtone_cmfb
emmtone_caparray_draw emmtone_caparray
units microns
snap internal

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y w x1 x2} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x w y1 y2} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
# Vias centred at x y, pads as in emmtone_cmfb.tcl.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Bounding box of a drawn cell, before it is placed.
proc cellbox {cell} {
    load $cell
    select top cell
    set bb [box values]
    select clear
    return $bb
}
foreach c {emmtone_ota emmtone_ota_q emmtone_ota_in emmtone_cmfb emmtone_caparray emmtone_cal_switch} {
    set bbox($c) [cellbox $c]
}

cellname create emmtone_core
load emmtone_core
box values 0 0 0 0

# Place cell as inst with its bounding box's lower left at x y. Orientations used:
# 0, h (mirrored left to right), 180, 90 (a quarter clockwise).
proc place {cell inst orient x y} {
    global placed
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    select cell [getcell $cell $orient]
    identify $inst
    move to [snap $x] [snap $y]
    select clear
    set placed($inst) [list $cell $orient [snap $x] [snap $y]]
}
# A point of inst's cell in core coordinates.
proc at {inst x y} {
    global bbox placed
    lassign $placed($inst) cell orient X Y
    lassign $bbox($cell) x0 y0 x1 y1
    switch $orient {
        0   { return [list [expr {$X + $x - $x0}] [expr {$Y + $y - $y0}]] }
        h   { return [list [expr {$X + $x1 - $x}] [expr {$Y + $y - $y0}]] }
        180 { return [list [expr {$X + $x1 - $x}] [expr {$Y + $y1 - $y}]] }
        90  { return [list [expr {$X + $y - $y0}] [expr {$Y + $x1 - $x}]] }
    }
}
# A pin rectangle {x1 y1 x2 y2} of inst's cell, in core coordinates, ordered.
proc pin_at {inst r} {
    lassign $r a b c d
    lassign [at $inst $a $b] x1 y1
    lassign [at $inst $c $d] x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc mid {a b} { return [expr {($a + $b) / 2.0}] }

# ---- GEOMETRY ---------------------------------------------------------------------------
set W [dict get $ota width];    set Ws [dict get $ota_q width]
set H [dict get $ota height];   set Hs [dict get $ota_q height]
array set otapins [list x_gm2 [dict get $ota pins] x_gm1 [dict get $ota pins] \
    x_gm_q [dict get $ota_q pins] x_gm_in [dict get $ota_in pins]]
lassign $emmtone_cmfb::size Wc Hc
lassign $bbox(emmtone_caparray) cx0 cy0 cx1 cy1
set XC [expr {$cy1 - $cy0}]       ;# the turned caparray's width
set YB 2.6                        ;# bottom channel: the lp tabs' two met4 lines
set YT [expr {$YB + 2 * $Hc}]     ;# top of the CMFB stack
set HT [expr {$YT + 2.6}]         ;# top edge, over the bp channel
set track_w 0.6                   ;# signal track width (met3 verticals, met4 lines)
set track_pitch 1.1               ;# track pitch
# Left channel: the node bundle, lp and bp pairs each between vss shields, then inp, inn.
set k 0
foreach n {vssL lpp lpn vssM outp outn vssR inp inn} {
    set xt($n) [expr {$XC + 0.7 + $k * $track_pitch}]
    incr k
}
set X0 [expr {$xt(inn) + $track_w / 2 + 0.5}]      ;# the OTA column
set xa [expr {$xt(vssL) - $track_w / 2}]           ;# left and right ends of the bundle
set xb [expr {$xt(vssR) + $track_w / 2}]
# Right channel, left to right; vss and vdd over the big OTAs, right of the small ones.
set k 0
foreach n {cmg nb cmc vcm} {
    set xt($n) [expr {$X0 + $W + 0.8 + $k * $track_pitch}]
    incr k
}
set xt(vss) [expr {$X0 + $Ws + 1.2}]
set xt(vdd) [expr {$X0 + $Ws + 2.6}]
# cal: from the calibration switch beside gm_in up to the top edge, left of cmg.
set xt(cal) [expr {$xt(cmg) - $track_pitch}]
set XF [expr {$xt(vcm) + $track_w / 2 + 1.5}]      ;# the CMFBs: 1.5 um clear of their plates

# ---- BLOCKS -----------------------------------------------------------------------------
place emmtone_caparray x_caps 90 0 0
place emmtone_cmfb x_cmfb_lp 180 $XF $YB
place emmtone_cmfb x_cmfb_bp h $XF [expr {$YB + $Hc}]
# The OTA column: gm1 ends under the CMFBs' shared vss strap, which crosses to the vss track.
set yota(x_gm2) [expr {$YB + 2.0}]
set yota(x_gm1) [expr {$yota(x_gm2) + $H + 2.0}]
set yota(x_gm_q) [expr {$YB + $Hc + 3.0}]
set yota(x_gm_in) [expr {$cx1 - $cx0 - $Hs - 4.0}]   ;# under the caparray's vdd line
if {$yota(x_gm1) + $H > $YB + $Hc - 1.4 || $yota(x_gm_in) < $yota(x_gm_q) + $Hs + 2.0} {
    puts "Error: emmtone_core: the OTA column no longer fits between the CMFB straps"
    quit -noprompt
}
place emmtone_ota x_gm2 0 $X0 $yota(x_gm2)
place emmtone_ota x_gm1 0 $X0 $yota(x_gm1)
place emmtone_ota_q x_gm_q 0 $X0 $yota(x_gm_q)
place emmtone_ota_in x_gm_in 0 $X0 $yota(x_gm_in)
# gm_in's calibration switch right of gm_in, in the strip between the small OTAs and the
# right channel: its nb_sw pin level with gm_in's nb pin, 0.6 um of met2 between them.
# The core's vss and vdd tracks cross it and drop their via2 on its straps.
set swpins [dict get $calsw pins]
lassign [pin_at x_gm_in [dict get $otapins(x_gm_in) nb]] x1 y1 x2 y2
lassign [dict get $swpins nb_sw] a b c d
set xsw [expr {$x2 + 0.6}]
set ysw [expr {[mid $y1 $y2] - [mid $b $d]}]
lassign [pin_at x_gm_in [dict get $otapins(x_gm_in) cmc]] x1 y1 x2 y2
# The switch must reach under both supply tracks, clear the cal via2 on its right, and stay
# below gm_in's cmc wire, which crosses the strip above it.
if {$xsw > $xt(vss) - 0.5 || $xsw + [dict get $calsw width] < $xt(vdd) + 0.5
        || $xsw + [dict get $calsw width] > $xt(cal) - 0.185 - 0.14
        || $ysw + [dict get $calsw height] > $y1 - 0.14} {
    puts "Error: emmtone_core: the calibration switch no longer fits beside gm_in"
    quit -noprompt
}
place emmtone_cal_switch x_cal_switch 0 $xsw $ysw

# ---- THE NODE BUNDLE --------------------------------------------------------------------
# The four node tracks, the full height, each pair between vss shields: every node track
# has the same length, its partner on one side and vss on the other, and bp and lp do not
# face each other (with lpp beside outp they coupled 24.5 fF; so 6.5 fF, as much as outp
# to lpn). Every tap onto the bundle (OTA pins, capacitor straps, CMFB lines) crosses all
# seven tracks and drops its via on its own: a tap is as long whichever track it lands on.
foreach n {vssL lpp lpn vssM outp outn vssR} { vwire metal3 $xt($n) $track_w 0 $HT }

# Capacitor straps: of each net, the strap just right of the array's centre line (columns
# 8..11 of 16), all four met4 stubs alike. c1 is C1 on bp, c2 is C2 on lp.
foreach {net node} {c1p outp c1n outn c2p lpp c2n lpn} {
    lassign [lindex [dict get $::emmtone_caparray::placed straps $net] 2] s0 s1
    lassign [pin_at x_caps [list $s0 $cy1 $s1 $cy1]] x1 y1 x2 y2
    rect metal4 $XC $y1 $xb $y2
    via3 $xt($node) [mid $y1 $y2]
}

# OTA pins on the left edge: pin -> node. Crossed outputs are gm_q's and gm1's inversions.
set otanets {
    x_gm2   {inp outp inn outn outp lpp outn lpn}
    x_gm1   {inp lpp inn lpn outp outn outn outp}
    x_gm_q  {inp outp inn outn outp outn outn outp}
    x_gm_in {outp outp outn outn}
}
foreach {inst nets} $otanets {
    set pins $otapins($inst)
    foreach {pin node} $nets {
        lassign [pin_at $inst [dict get $pins $pin]] x1 y1 x2 y2
        rect metal2 $xa $y1 $x1 $y2
        via2 $xt($node) [mid $y1 $y2]
    }
    # vss strap across the bundle: ties the shields to the OTA column's vss
    lassign [pin_at $inst [dict get $pins vss]] x1 y1 x2 y2
    rect metal2 $xa $y1 $x1 $y2
    foreach n {vssL vssM vssR} { via2 $xt($n) [mid $y1 $y2] }
}
# gm_in's inputs: straight up to the top edge, beside the bundle.
foreach n {inp inn} {
    lassign [pin_at x_gm_in [dict get $otapins(x_gm_in) $n]] x1 y1 x2 y2
    rect metal2 [expr {$xt($n) - $track_w / 2}] $y1 $x1 $y2
    via2 $xt($n) [mid $y1 $y2]
    vwire metal3 $xt($n) $track_w $y1 $HT
}

# CMFB tabs: x_cmfb_bp's outp/outn face the top edge, x_cmfb_lp's (its outp/outn pins on
# lpp/lpn) the bottom edge. Each channel holds two met4 lines from past the far tab to the
# bundle's far side, so p and n are the same length and cross the same tracks; each tab
# rises across both lines and drops its via on its own. The line next to the CMFB extracts
# 0.7 fF more than the outer one: outp takes it in the bp channel, where outn's other
# wiring has more; lpp and lpn are even with lpn there.
foreach {inst edge far taps} [list \
        x_cmfb_bp $YT [expr {$HT - 0.3}] [list outp outp [expr {$HT - 1.45}] outn outn [expr {$HT - 0.55}]] \
        x_cmfb_lp $YB 0.3 {outp lpp 0.55 outn lpn 1.45}] {
    set xend 0
    foreach {pin node y} $taps {
        lassign [pin_at $inst [lrange [dict get $emmtone_cmfb::pins $pin] 1 end]] x1 y1 x2 y2
        rect metal3 $x1 $edge $x2 $far
        via3 [mid $x1 $x2] $y
        set xend [expr {max($xend, $x2 + 0.3)}]
    }
    foreach {pin node y} $taps {
        hwire metal4 $y 0.5 $xa $xend
        via3 $xt($node) $y
    }
}

# ---- RIGHT CHANNEL: BIAS, CM LOOP ENDS, SUPPLIES ------------------------------------------
# nb to every OTA and both CMFBs; the OTAs' cmc pins on cmg (cmg_lp below gm1's pin, cmg_bp
# above: one track, cut between gm2 and gm1); vss and vdd tracks to every OTA strap.
foreach {inst pins} [array get otapins] {
    foreach {pin track} {nb nb cmc cmg} {
        lassign [pin_at $inst [dict get $pins $pin]] x1 y1 x2 y2
        set ypin($inst,$pin) [mid $y1 $y2]
        # gm_in's nb pin is its tails' gates: it goes to the switch's nb_sw, below.
        if {$inst eq "x_gm_in" && $pin eq "nb"} continue
        rect metal2 $x2 $y1 [expr {$xt($track) + $track_w / 2}] $y2
        via2 $xt($track) [mid $y1 $y2]
    }
    foreach s {vss vdd} {
        lassign [pin_at $inst [dict get $pins $s]] x1 y1 x2 y2
        if {$x2 < $xt($s)} { rect metal2 $x2 $y1 [expr {$xt($s) + 0.5}] $y2 }
        via2 $xt($s) [mid $y1 $y2]
    }
}
vwire metal3 $xt(cmg) $track_w 0 [expr {$ypin(x_gm2,cmc) + 0.3}]
vwire metal3 $xt(cmg) $track_w [expr {$ypin(x_gm1,cmc) - 0.3}] $HT
# CMFB pins: nb, cmc (cmc_lp down to the bottom edge, cmc_bp up to the top), vcm (met3,
# straight onto its track), supplies (metal1 straps out to the vdd and vss tracks).
foreach inst {x_cmfb_lp x_cmfb_bp} {
    foreach {pin track} {nb nb cmc cmc} {
        lassign [pin_at $inst [lrange [dict get $emmtone_cmfb::pins $pin] 1 end]] x1 y1 x2 y2
        rect metal2 [expr {$xt($track) - $track_w / 2}] $y1 $x1 $y2
        via2 $xt($track) [mid $y1 $y2]
        set ypin($inst,$pin) [mid $y1 $y2]
    }
    lassign [pin_at $inst [lrange [dict get $emmtone_cmfb::pins vcm] 1 end]] x1 y1 x2 y2
    rect metal3 [expr {$xt(vcm) - $track_w / 2}] $y1 $x1 $y2
    set ypin($inst,vcm) $y1
    foreach s {vdd vss} {
        lassign [pin_at $inst [lrange [dict get $emmtone_cmfb::pins $s] 1 end]] x1 y1 x2 y2
        rect metal1 [expr {$xt($s) - 0.5}] $y1 $x1 $y2
        via1 $xt($s) [mid $y1 $y2]
        via2 $xt($s) [mid $y1 $y2]
    }
}
vwire metal3 $xt(nb) $track_w [expr {$ypin(x_cmfb_lp,nb) - 0.3}] $HT
vwire metal3 $xt(cmc) $track_w 0 [expr {$ypin(x_cmfb_lp,cmc) + 0.3}]
vwire metal3 $xt(cmc) $track_w [expr {$ypin(x_cmfb_bp,cmc) - 0.3}] $HT
vwire metal3 $xt(vcm) $track_w [expr {min($ypin(x_cmfb_lp,vcm), $ypin(x_cmfb_bp,vcm))}] $HT
foreach s {vss vdd} { vwire metal3 $xt($s) 1.0 0 $HT }

# ---- CALIBRATION SWITCH -------------------------------------------------------------------
# gm_in's nb pin to the switch's nb_sw; the switch's nb to the nb track, its cal up the cal
# track to the top edge; its straps onto the vss and vdd tracks that cross it.
lassign [pin_at x_gm_in [dict get $otapins(x_gm_in) nb]] x1 y1 x2 y2
lassign [pin_at x_cal_switch [dict get $swpins nb_sw]] a b c d
rect metal2 $x2 $y1 $c $y2
foreach {pin track} {nb nb cal cal} {
    lassign [pin_at x_cal_switch [dict get $swpins $pin]] x1 y1 x2 y2
    rect metal2 $x2 $y1 [expr {$xt($track) + $track_w / 2}] $y2
    via2 $xt($track) [mid $y1 $y2]
    set ypin(x_cal_switch,$pin) [mid $y1 $y2]
}
vwire metal3 $xt(cal) $track_w [expr {$ypin(x_cal_switch,cal) - 0.3}] $HT
foreach s {vss vdd} {
    lassign [pin_at x_cal_switch [dict get $swpins $s]] x1 y1 x2 y2
    via2 $xt($s) [mid $y1 $y2]
}

# Caparray pins on the top edge: trims straight up; vss in met3 to the bundle's shield, vdd
# in met4 over the left channel and the OTA column to the vdd track.
set lp [dict get $::emmtone_caparray::placed left]
foreach n {vss vdd trim0 trim1 trim2 trim3 trim4} {
    set y [dict get $lp $n]
    lassign [pin_at x_caps [list $cx0 $y $cx0 [expr {$y + 0.4}]]] x1 y1 x2 y2
    set xp($n) [mid $x1 $x2]
    set ytop($n) $HT
}
set ytop(vss) [expr {$y1 + 1.1}]
set ytop(vdd) [expr {$y1 + 2.2}]
foreach n {vss vdd trim0 trim1 trim2 trim3 trim4} { vwire metal2 $xp($n) 0.4 $y1 $ytop($n) }
via2 $xp(vss) [expr {$ytop(vss) - 0.3}]
hwire metal3 [expr {$ytop(vss) - 0.3}] 0.6 [expr {$xp(vss) - 0.2}] $xt(vssL)
via2 $xp(vdd) [expr {$ytop(vdd) - 0.3}]
via3 $xp(vdd) [expr {$ytop(vdd) - 0.3}]
# the met3 between the stacked vias: 0.36 um^2, over met3.6's minimum area of 0.24
rect metal3 [expr {$xp(vdd) - 0.3}] [expr {$ytop(vdd) - 0.6}] [expr {$xp(vdd) + 0.3}] $ytop(vdd)
hwire metal4 [expr {$ytop(vdd) - 0.3}] 0.6 [expr {$xp(vdd) - 0.2}] [expr {$xt(vdd) + 0.3}]
via3 $xt(vdd) [expr {$ytop(vdd) - 0.3}]

# ---- PORTS: labels on the last 0.5 um of each wire at the edge, in the schematic's order --
set ports {
    vdd metal3 vdd top  vss metal3 vss top  inp metal3 inp top  inn metal3 inn top
    outp metal3 outp top  outn metal3 outn top  trim0 metal2 trim0 top
    trim1 metal2 trim1 top  trim2 metal2 trim2 top  trim3 metal2 trim3 top
    trim4 metal2 trim4 top  nb metal3 nb top  vcm metal3 vcm top
    lpp metal3 lpp bottom  lpn metal3 lpn bottom  cmc_bp metal3 cmc top
    cmg_bp metal3 cmg top  cmc_lp metal3 cmc bottom  cmg_lp metal3 cmg bottom
    cal metal3 cal top
}
set i 1
foreach {name layer track side} $ports {
    if {[info exists xt($track)]} {
        set x $xt($track); set w [expr {$track in {vss vdd} ? 1.0 : $track_w}]
    } else {
        set x $xp($track); set w 0.4
    }
    set y [expr {$side eq "top" ? $HT - 0.5 : 0}]
    box values [snap [expr {$x - $w / 2}]] [snap $y] [snap [expr {$x + $w / 2}]] [snap [expr {$y + 0.5}]]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $i
    incr i
}

select top cell
puts "emmtone_core: [box values] um"
save emmtone_core
# The GDS before any `drc check`: after a drc(full) check Magic 8.3.629 writes it without
# the RPM layer (86/20), and the poly resistors extract as res_generic_po.
gds write emmtone_core.gds
quit -noprompt
