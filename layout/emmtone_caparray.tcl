# emmtone_caparray: both integrating capacitor banks of the core (x_c1 on the bp node,
# x_c2 on the lp node, each an emmtone_capbank) in one interleaved array of unit tiles
# with a ring of dummy tiles. Drawn in Magic (sky130A) by emmtone_caparray_draw; the
# devices are the PDK's generators (cap_mim_m3_1, nfet_01v8). This file writes no file.
#
#   source layout/emmtone_caparray.tcl
#   emmtone_caparray_draw emmtone_caparray     ;# leaves the new cell as the edit cell
#
# Cell (at the sizes below): 213.5 x 127.9 um, origin at the lower left (the lowest
# shape, the bottom vss rail, starts at y = 0.1), all in um.
# Pins, labelled metal at the cell edge:
#   top edge (y = 127.9), metal4 straps 0.8 wide, one labelled a net:
#     c2p x 44.52   c1p x 100.77   c2n x 123.27   c1n x 145.77   (left edges)
#   every strap of a net reaches the top edge and is joined to the others inside, so the
#   level above may take any of them:
#     c1p 22.02 100.77 112.02 190.77   c2p 33.27 44.52 168.27 179.52
#     c1n 55.77 67.02 145.77 157.02    c2n 78.27 89.52 123.27 134.52   (left edges)
#   left edge (x = 0), metal2 stubs 0.4 tall, y of the lower edge:
#     vss 58.0  vdd 58.9  trim0 59.8  trim1 60.7  trim2 67.75  trim3 68.65  trim4 69.55
# After a draw, ::emmtone_caparray::placed holds the size and these places.
# Ports for LVS: c1p c1n c2p c2n vdd vss trim0 trim1 trim2 trim3 trim4 (x_c1 outp/outn =
# c1p/c1n, x_c2 outp/outn = c2p/c2n; the trims and vdd are shared by both banks).
#
# Tile (one unit: the MIM and its switch; 10.9 x 9.4 um), drawn once and placed 234 times:
#   - MIM 7.8 x 7.8 (capm at 0.8,0.8); its top plate is the metal4 over the whole cap
#     contact, its bottom plate metal3, which the generator also brings to a metal4 strip
#     on its right side. Neighbours are 3.1 apart in x because that strip's metal3 reaches
#     1.66 past the cap and unrelated metal3 must stay 1.34 from a cap (capm.11, Magic);
#     1.6 apart in y (1.34 plus the 0.2 metal3 border, and capm.2b's 1.2 between plates).
#   - switch nfet_01v8 W/L under that strip's metal3, beside the cap: drain up to the
#     bottom plate through via1+via2, source to the vss rail, gate on a metal1 riser that
#     crosses the seven metal2 gate lines (vss vdd trim0..4) of the row; the array drops
#     one via1 where the riser meets the tile's own line. So every tile is the same cell
#     and the bit of a unit is one via, not a different tile.
#   - vss: a p+ tap strip under a metal1 rail at the foot of every tile (the tap grid),
#     tied to the vss gate line by a metal1 strap.
# Array: 18 x 12 tiles, the outer ring dummies (56), 16 x 10 active (160).
#   Columns of the active 16 (left to right), A BB CC DD AA DD CC BB A with
#     A = c1p, B = c2p, C = c1n, D = c2n (see ::emmtone_caparray::columns for why):
#     c1p c2p c2p c1n c1n c2n c2n c1p c1p c2n c2n c1n c1n c2p c2p c1p
#   so each net has four columns, an outer and an inner one either side of the centre,
#   and all four nets have their centroid on the centre column line. Every column spans
#   all 10 rows, so the centroids agree in y too.
#   Bits: each net's units sit in the same pattern of its own four columns, point-
#   symmetric about the array centre (tile a,r <-> 15-a,9-r), so every bit of every net
#   is centred on the array centre; only trim0 (one unit) cannot be, and sits beside it
#   (row 4, inner left column), paired with a C0 unit at its mirror place. Pattern of the
#   left outer (O) and inner (I) column of each net, row 0 at the bottom (the right
#   columns are these turned by 180 degrees; 0 = C0, k = bit k, 0* = trim0):
#     row   0  1  2  3  4  5  6  7  8  9
#     O     4  0  3  4  1  2  4  0  3  4
#     I     3  4  0  4 0*  2  4  3  4  0
#   (emmtone_caparray::pattern computes it from the counts; the map is printed by
#   emmtone_caparray::report.)
# Wiring:
#   - top plates: within a column the plates are joined by metal4 bridges across the gaps;
#     the top unit of a column jogs into the channel on its left, and a 0.8 metal4 strap
#     runs up past the top dummy to four metal3 buses (one per net) that cross all 16
#     straps, between metal3 vss shields. Every strap crosses the same buses and shields
#     and every column has the same bridges and jog, so the wiring adds the same to each
#     of the four nets' C0.
#   - gate lines: metal2, seven per row, to metal3 columns at the left (one per net), and
#     from those columns to the pins on the left edge in metal2.
#   - dummies: a full unit (MIM and switch) with the top plate tied to the bottom plate
#     by metal4, the drain to the source rail and the gate to the vss line: every
#     terminal on vss, so both devices are shorted and sign-off's LVS drops them before
#     netgen. (netgen alone, with the PDK's set-up, does not: it merges the 58 shorted
#     MIMs and the 58 shorted switches into one device each and reports them as extra.)

namespace eval ::emmtone_caparray {
    # Sizes (um). The schematic's values: scripts/gen_capbank_sch.py (WU, WF, NC0, NBITS).
    variable WU 8.15     ;# unit MIM side
    variable WF 2.0      ;# unit switch width, one finger
    variable LF 0.15     ;# unit switch length
    variable NC0 9       ;# C0 units a side (gates on vdd)
    variable NBITS 5     ;# bit k = 2^k units a side, gate on trimk
    variable NSLOT 4     ;# columns a net: outer and inner, left and right of the centre

    # Tile pitch: the cap gaps above, nothing else (the switch and lines lie under the cap).
    variable GX 3.1      ;# cap to cap in x: 1.66 strip metal3 + 1.34 capm.11 + 0.1 margin
    variable GY 1.6      ;# cap to cap in y: 0.2 metal3 border + 1.34 capm.11 + 0.06 margin
    variable CAP0 0.8    ;# cap lower left in the tile (x and y)

    # Gate lines (metal2), bottom to top: the last one sits 0.8 under the tile top.
    variable GATES {vss vdd trim0 trim1 trim2 trim3 trim4}
    variable LW 0.4      ;# gate line width
    variable LP 0.75     ;# gate line pitch

    # Left column buses (metal3), left to right, and their widths.
    variable LBUS {trim4 trim3 trim2 trim1 trim0 vdd vss}
    variable LBW 0.8
    variable LBP 1.4
    variable VSSBW 1.2
    variable XA 11.0     ;# array origin x: buses + 1.34 capm.11 from the first dummy cap

    # Top-plate buses (metal3) above the array, bottom to top, each between vss shields.
    variable TBUS {c1p c1n c2p c2n}
    variable TBW 1.0
    variable SHW 0.5
    variable TSP 0.4     ;# metal3 space in the bus stack
    variable SW 0.8      ;# top-plate strap width (metal4)

    # Set by emmtone_caparray_draw: size, pin places and straps (um), for the core script.
    variable placed {}
}

# A coordinate on the 5 nm grid, as text.
proc ::emmtone_caparray::snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# One rectangle of one layer, corners in um.
proc ::emmtone_caparray::rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Tile pitch.
proc ::emmtone_caparray::pitch {} {
    variable WU; variable GX; variable GY
    return [list [expr {$WU + $GX}] [expr {$WU + $GY}]]
}

# y of the lower edge of gate line NAME in the tile.
proc ::emmtone_caparray::liney {name} {
    variable GATES; variable LW; variable LP
    lassign [pitch] px py
    set top [expr {$py - 0.8}]
    set k [lsearch $GATES $name]
    return [expr {$top - $LW - ([llength $GATES] - 1 - $k) * $LP}]
}

# Place a generated device so that its bounding box's lower left is at x y; returns its
# bounding box after the move. gencell puts the instance at the box; we move it exactly.
proc ::emmtone_caparray::device {gen inst x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    select cell $inst
    move to [snap $x] [snap $y]
    select cell $inst
    set bb [box values]
    select clear
    return $bb
}

# The unit tile: MIM, switch, tap, rail, gate lines and riser. Returns a dict of the
# places the array needs (riser x, strip, plate, drain, source).
proc ::emmtone_caparray::tile {name} {
    variable WU; variable WF; variable LF; variable CAP0; variable GATES; variable LW
    lassign [pitch] px py
    cellname create $name
    load $name
    set t [dict create]

    # MIM: the generator's bounding box is the metal3 plate, 0.2 round the cap on three
    # sides and reaching past the bottom-plate strip on the right.
    set bb [device sky130_fd_pr__cap_mim_m3_1 c_unit [expr {$CAP0 - 0.2}] [expr {$CAP0 - 0.2}] \
                w $WU l $WU]
    lassign $bb mx0 my0 mx1 my1
    set cx1 [expr {$CAP0 + $WU}]; set cy1 [expr {$CAP0 + $WU}]
    dict set t plate [list [expr {$CAP0 + 0.195}] [expr {$CAP0 + 0.195}] \
                          [expr {$cx1 - 0.195}] [expr {$cy1 - 0.195}]]
    # bottom-plate strip (metal4 over the generator's via3 column)
    dict set t strip [list [expr {$mx1 - 0.5}] [expr {$CAP0 - 0.14}] [expr {$mx1 - 0.02}] [expr {$cy1 + 0.14}]]
    if {$mx1 + 1.34 > $px + $CAP0 + 0.001} {
        error "emmtone_caparray: MIM metal3 reaches $mx1, too near the next cap at [expr {$px + $CAP0}]"
    }

    # Switch: under the strip's metal3, 0.9 above the tile foot (clear of the tap). Top gate
    # contact only, so the source column runs straight down to the rail.
    set xs [expr {$cx1 + 0.6}]
    set yd0 0.9
    # generator facts (L = 0.15, nf = 1): diffusion 0.73 wide, poly 0.13 past it at the
    # foot, metal1 source/drain columns 0.03..0.26 in from the diffusion edges.
    set bb [device sky130_fd_pr__nfet_01v8 m_unit [expr {$xs - 0.365}] [expr {$yd0 - 0.13}] \
                w $WF l $LF nf 1 guard 0 botc 0]
    lassign $bb nx0 ny0 nx1 ny1
    set yd1 [expr {$yd0 + $WF}]
    set src [list [expr {$nx0 + 0.03}] [expr {$nx0 + 0.26}]]
    set drn [list [expr {$nx1 - 0.26}] [expr {$nx1 - 0.03}]]
    dict set t drain $drn
    dict set t yd0 $yd0

    # p+ tap strip and vss rail (metal1, whole tile width so the rails join in a row)
    rect psd 0.3 0.13 [expr {$px - 0.3}] 0.55
    rect psc 0.4 0.255 [expr {$px - 0.4}] 0.425
    rect li 0.3 0.2 [expr {$px - 0.3}] 0.48
    rect mcon 0.4 0.255 [expr {$px - 0.4}] 0.425
    rect metal1 0 0.1 $px 0.58
    dict set t rail {0.1 0.58}
    # source to rail
    rect metal1 [lindex $src 0] 0.5 [lindex $src 1] [expr {$yd0 + 0.05}]

    # drain to the bottom plate: via1 + via2 stacked on a pad beside the drain column,
    # outside the cap (via2 must keep 0.1 from it) and under the plate's metal3.
    set vx0 [expr {[lindex $drn 0] + 0.085}]
    set vy0 [expr {$yd0 + 0.14}]
    rect metal1 [lindex $drn 0] [expr {$yd0 + 0.05}] [expr {$vx0 + 0.4}] [expr {$vy0 + 0.41}]
    rect metal2 [expr {$vx0 - 0.06}] [expr {$vy0 - 0.06}] [expr {$vx0 + 0.38}] [expr {$vy0 + 0.38}]
    rect via1 $vx0 $vy0 [expr {$vx0 + 0.32}] [expr {$vy0 + 0.32}]
    rect via2 $vx0 $vy0 [expr {$vx0 + 0.32}] [expr {$vy0 + 0.32}]

    # gate lines (metal2), whole tile width
    foreach g $GATES {
        set y [liney $g]
        rect metal2 0 $y $px [expr {$y + $LW}]
    }
    # gate riser (metal1) from the gate contact up through all the lines
    set gy0 [expr {$yd1 + 0.16}]
    set ytop [expr {[liney [lindex $GATES end]] + $LW}]
    if {[liney [lindex $GATES 0]] < $gy0 + 0.23 + 0.3} {
        error "emmtone_caparray: gate lines overlap the switch; raise GY or shorten WF"
    }
    rect metal1 [expr {$xs - 0.17}] $gy0 [expr {$xs + 0.17}] $ytop
    dict set t riser $xs
    # vss strap: rail to the vss gate line
    set yv [liney vss]
    set xv [expr {$cx1 - 1.0}]
    rect metal1 $xv 0.1 [expr {$xv + 0.4}] [expr {$yv + $LW}]
    rect via1 [expr {$xv + 0.07}] [expr {$yv + 0.07}] [expr {$xv + 0.33}] [expr {$yv + 0.33}]
    return $t
}

# The bit of each place in one net's four columns: a list of NSLOT columns (outer left,
# inner left, inner right, outer right), each a list of rows bottom to top, holding
# "c0" or "bK". Point symmetry: column s row r has the bit of column NSLOT-1-s row R-1-r,
# except trim0's single unit, whose mirror place is C0.
proc ::emmtone_caparray::pattern {} {
    variable NC0; variable NBITS; variable NSLOT
    set n [expr {$NC0 + (1 << $NBITS) - 1}]
    if {$n % $NSLOT} { error "emmtone_caparray: $n units a side is no multiple of $NSLOT columns" }
    set rows [expr {$n / $NSLOT}]
    set half [expr {$NSLOT / 2}]
    # the left half's places, one per mirror pair; trim0 and trim1 at the centre row
    set mid [expr {($rows - 1) / 2}]
    set fixed [dict create "0 $mid" b1 "1 $mid" b0]
    # what the other pairs get: bit k (k >= 2) 2^(k-1) pairs, bit 1 one pair (placed),
    # C0 (NC0 - 1) / 2 pairs (its odd unit is trim0's mirror)
    set want [dict create c0 [expr {($NC0 - 1) / 2}]]
    for {set k 2} {$k < $NBITS} {incr k} { dict set want b$k [expr {1 << ($k - 1)}] }
    # walk the free places row by row, zigzag between outer and inner, and give each the
    # bit that is furthest behind its share, less half a unit for each place it already
    # has more in this column than in the other (a weighted round robin: every bit
    # spreads evenly over the rows and over the outer and inner columns)
    set total 0
    dict for {b c} $want { incr total $c }
    set got [dict create]
    dict for {b c} $want { dict set got $b 0; dict set got "$b 0" 0; dict set got "$b 1" 0 }
    set map [dict create]
    set seen 0
    for {set r 0} {$r < $rows} {incr r} {
        set order [expr {$r % 2 ? [list 1 0] : [list 0 1]}]
        foreach s $order {
            if {[dict exists $fixed "$s $r"]} { dict set map "$s $r" [dict get $fixed "$s $r"]; continue }
            incr seen
            set best ""; set lag -1e9
            foreach b [lsort [dict keys $want]] {
                if {[dict get $got $b] >= [dict get $want $b]} continue
                set l [expr {double([dict get $want $b]) * $seen / $total - [dict get $got $b]
                             + 0.5 * ([dict get $got "$b [expr {1 - $s}]"] - [dict get $got "$b $s"])}]
                if {$l > $lag + 1e-9} { set best $b; set lag $l }
            }
            dict incr got $best
            dict incr got "$best $s"
            dict set map "$s $r" $best
        }
    }
    set cols {}
    for {set s 0} {$s < $NSLOT} {incr s} {
        set col {}
        for {set r 0} {$r < $rows} {incr r} {
            if {$s < $half} {
                lappend col [dict get $map "$s $r"]
            } else {
                set b [dict get $map "[expr {$NSLOT - 1 - $s}] [expr {$rows - 1 - $r}]"]
                lappend col [expr {$b eq "b0" ? "c0" : $b}]
            }
        }
        lappend cols $col
    }
    return $cols
}

# Net of each active column, and which slot of its net the column is: A BB CC DD A,
# mirrored (A c1p, B c2p, C c1n, D c2n). Each column's bottom-plate strip faces the next
# column's top plate, and an off unit's bottom plate follows its node, so neighbouring
# columns of the two nodes couple bp to lp. In this order those couplings cancel in the
# differential mode (A-B +, B-C -, C-D +, D-A -, in each direction), and the p and n of
# each node have the same kinds of neighbour. (ABCD DCBA, the first order, left a net
# bp-lp coupling that the pole bench read as a lead in gm2 and a lag in gm1.)
proc ::emmtone_caparray::columns {} {
    set nets {c1p c2p c1n c2n}
    set left {0 1 1 2 2 3 3 0}
    set out {}
    set seen {}
    foreach n $left {
        set slot [expr {[lsearch -exact $seen $n] >= 0 ? 1 : 0}]
        lappend seen $n
        lappend out [list [lindex $nets $n] $slot]
    }
    foreach c [lreverse $out] {
        lassign $c net slot
        lappend out [list $net [expr {3 - $slot}]]
    }
    return $out
}

# Gate net of a bit.
proc ::emmtone_caparray::gate {bit} {
    return [expr {$bit eq "c0" ? "vdd" : "trim[string range $bit 1 end]"}]
}

# The map as text: one line a row, top row first, each place "net:bit".
proc ::emmtone_caparray::report {} {
    set pat [pattern]; set cols [columns]
    set rows [llength [lindex $pat 0]]
    set lines {}
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        set line [format "%2d " $r]
        foreach c $cols {
            lassign $c net slot
            append line [format " %s:%-2s" $net [string map {c0 C0} [lindex $pat $slot $r]]]
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

proc emmtone_caparray_draw {cellname} {
    namespace upvar ::emmtone_caparray WU WU SW SW GATES GATES LW LW LBUS LBUS LBW LBW \
        LBP LBP VSSBW VSSBW XA XA TBUS TBUS TBW TBW SHW SHW TSP TSP CAP0 CAP0 NSLOT NSLOT
    set oldunits [lindex [units] 0]
    set oldsnap [snap]
    units microns
    snap internal

    lassign [::emmtone_caparray::pitch] px py
    set tilename ${cellname}_tile
    foreach c [list $cellname $tilename] {
        if {[cellname list exists $c] ne "0"} {
            units $oldunits; snap $oldsnap
            error "emmtone_caparray: cell $c exists already in this session"
        }
    }
    set T [::emmtone_caparray::tile $tilename]
    set pat [::emmtone_caparray::pattern]
    set cols [::emmtone_caparray::columns]
    set nrow [llength [lindex $pat 0]]
    set ncol [llength $cols]
    set NX [expr {$ncol + 2}]   ;# with the dummy ring
    set NY [expr {$nrow + 2}]

    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    # --- TILES ---------------------------------------------------------------------
    # place (i, j): grid column i, row j, 0 = dummy ring at the left and bottom.
    lassign [dict get $T plate] pl0 pb0 pl1 pb1
    lassign [dict get $T strip] st0 sb0 st1 sb1
    lassign [dict get $T drain] dr0 dr1
    set xr [dict get $T riser]
    set yd0 [dict get $T yd0]
    for {set j 0} {$j < $NY} {incr j} {
        for {set i 0} {$i < $NX} {incr i} {
            set x [expr {$XA + $i * $px}]
            set y [expr {$j * $py}]
            set gx [::emmtone_caparray::snap $x]; set gy [::emmtone_caparray::snap $y]
            box values $gx $gy $gx $gy
            getcell $tilename child 0 0 parent $gx $gy
            identify t_${i}_$j
            select clear
            set dummy [expr {$i == 0 || $j == 0 || $i == $NX - 1 || $j == $NY - 1}]
            if {$dummy} {
                set g vss
                # top plate to bottom-plate strip (metal4), drain to the vss rail
                ::emmtone_caparray::rect metal4 [expr {$x + $pl1 - 0.1}] [expr {$y + $py / 2 - 0.5}] \
                    [expr {$x + $st1 - 0.1}] [expr {$y + $py / 2 + 0.5}]
                ::emmtone_caparray::rect metal1 [expr {$x + $dr0}] [expr {$y + 0.5}] \
                    [expr {$x + $dr1}] [expr {$y + $yd0 + 0.05}]
            } else {
                lassign [lindex $cols [expr {$i - 1}]] net slot
                set g [::emmtone_caparray::gate [lindex $pat $slot [expr {$j - 1}]]]
                # plate bridge to the unit above in the same column (metal4, 1.0 wide)
                if {$j < $NY - 2} {
                    set xm [expr {$x + ($pl0 + $pl1) / 2}]
                    ::emmtone_caparray::rect metal4 [expr {$xm - 0.5}] [expr {$y + $pb1 - 0.1}] \
                        [expr {$xm + 0.5}] [expr {$y + $py + $pb0 + 0.1}]
                }
            }
            # the gate select via: where the riser meets this unit's line
            set yl [::emmtone_caparray::liney $g]
            ::emmtone_caparray::rect via1 [expr {$x + $xr - 0.13}] [expr {$yl + $y + 0.07}] \
                [expr {$x + $xr + 0.13}] [expr {$yl + $y + 0.33}]
        }
    }

    # --- TOP PLATES: JOG, STRAP, BUSES ----------------------------------------------
    # strap in the channel left of the column's plates, centred between the previous
    # column's strip and this column's plate
    set ytopa [expr {$NY * $py}]                      ;# top of the tile array
    set capt [expr {($NY - 1) * $py + $CAP0 + $WU}]   ;# top dummy cap's top edge
    set yb0 [expr {$capt + 1.5}]                      ;# first shield: capm.11 1.34 + margin
    set sc [expr {round((($st1 - $px) + $pl0) / 2 * 100) / 100.0}]   ;# strap centre, tile-relative
    # bus stack
    set y $yb0
    set shields {}
    set buses [dict create]
    foreach b $TBUS {
        lappend shields $y
        set y [expr {$y + $SHW + $TSP}]
        dict set buses $b $y
        set y [expr {$y + $TBW + $TSP}]
    }
    lappend shields $y
    set ytop [expr {$y + $SHW + $TSP + 0.1}]
    set xs0 [expr {$XA + $px + $sc - $SW / 2}]                  ;# first strap's left edge
    set xs1 [expr {$XA + $ncol * $px + $sc + $SW / 2}]          ;# last strap's right edge
    set pins [dict create]
    set straps [dict create]
    for {set a 0} {$a < $ncol} {incr a} {
        lassign [lindex $cols $a] net slot
        set i [expr {$a + 1}]
        set x [expr {$XA + $i * $px}]
        set y [expr {($NY - 2) * $py}]                  ;# top active row
        set s0 [::emmtone_caparray::snap [expr {$x + $sc - $SW / 2}]]
        set s1 [::emmtone_caparray::snap [expr {$s0 + $SW}]]
        # jog from the top unit's plate into the channel, strap to the cell top
        ::emmtone_caparray::rect metal4 $s0 [expr {$y + $pb1 - 1.6}] [expr {$x + $pl0 + 0.4}] [expr {$y + $pb1}]
        ::emmtone_caparray::rect metal4 $s0 [expr {$y + $pb1 - 1.6}] $s1 $ytop
        dict lappend straps $net [list $s0 $s1]
        set yb [dict get $buses $net]
        ::emmtone_caparray::rect via3 [expr {$s0 + 0.22}] [expr {$yb + 0.32}] [expr {$s1 - 0.22}] [expr {$yb + 0.68}]
        # pin: the inner column of each net on the side of its polarity
        if {($slot == 1 && [string index $net end] eq "p") || ($slot == 2 && [string index $net end] eq "n")} {
            dict set pins $net [list $s0 $s1]
        }
    }
    foreach b $TBUS {
        set yb [dict get $buses $b]
        ::emmtone_caparray::rect metal3 [expr {$xs0 - 0.3}] $yb [expr {$xs1 + 0.3}] [expr {$yb + $TBW}]
    }
    # vss shields, from the left vss bus to past the last strap
    set xv1 [expr {$LBP * ([llength $LBUS] - 1) + 0.6 + $VSSBW}]
    set xv0 [expr {$xv1 - $VSSBW}]
    foreach ys $shields {
        ::emmtone_caparray::rect metal3 $xv0 $ys [expr {$xs1 + 0.5}] [expr {$ys + $SHW}]
    }

    # --- GATE LINES TO THE LEFT BUSES, PINS --------------------------------------------
    set ylo [::emmtone_caparray::liney [lindex $GATES 0]]
    set yhi [expr {($NY - 1) * $py + [::emmtone_caparray::liney [lindex $GATES end]] + $LW}]
    set bx [dict create]
    set k 0
    foreach b $LBUS {
        set x0 [expr {0.6 + $k * $LBP}]
        set x1 [expr {$x0 + ($b eq "vss" ? $VSSBW : $LBW)}]
        dict set bx $b [list $x0 $x1]
        set y1 [expr {$b eq "vss" ? [lindex $shields end] + $SHW : $yhi}]
        ::emmtone_caparray::rect metal3 $x0 $ylo $x1 $y1
        incr k
    }
    if {$xv1 + 1.34 > $XA + $CAP0 - 0.001} { error "emmtone_caparray: left buses too near the first cap" }
    for {set j 0} {$j < $NY} {incr j} {
        foreach g $GATES {
            lassign [dict get $bx $g] x0 x1
            set y [expr {$j * $py + [::emmtone_caparray::liney $g]}]
            ::emmtone_caparray::rect metal2 $x0 $y $XA [expr {$y + $LW}]
            ::emmtone_caparray::rect via2 [expr {($x0 + $x1) / 2 - 0.15}] [expr {$y + 0.05}] \
                [expr {($x0 + $x1) / 2 + 0.15}] [expr {$y + 0.35}]
        }
    }
    # pins on the left edge: in the free metal2 band between two rows' line bundles at the
    # middle of the array (the gate lines of row j end 0.8 under its top)
    set band0 [expr {5 * $py + $py - 0.8 + 0.3}]
    set band1 [expr {6 * $py + $py - 0.8 + 0.3}]
    set pinys [list $band0 [expr {$band0 + 0.9}] [expr {$band0 + 1.8}] [expr {$band0 + 2.7}] \
                   $band1 [expr {$band1 + 0.9}] [expr {$band1 + 1.8}]]
    set lpins [dict create]
    foreach g {vss vdd trim0 trim1 trim2 trim3 trim4} y $pinys {
        lassign [dict get $bx $g] x0 x1
        ::emmtone_caparray::rect metal2 0 $y $x1 [expr {$y + 0.4}]
        ::emmtone_caparray::rect via2 [expr {($x0 + $x1) / 2 - 0.15}] [expr {$y + 0.05}] \
            [expr {($x0 + $x1) / 2 + 0.15}] [expr {$y + 0.35}]
        dict set lpins $g [::emmtone_caparray::snap $y]
    }

    # --- LABELS ----------------------------------------------------------------------
    dict for {net xx} $pins {
        lassign $xx s0 s1
        box values [::emmtone_caparray::snap $s0] [::emmtone_caparray::snap [expr {$ytop - 0.8}]] \
            [::emmtone_caparray::snap $s1] [::emmtone_caparray::snap $ytop]
        label $net FreeSans 0.4 0 0 0 c metal4
    }
    dict for {g y} $lpins {
        box values 0 [::emmtone_caparray::snap $y] 0.4 [::emmtone_caparray::snap [expr {$y + 0.4}]]
        label $g FreeSans 0.4 0 0 0 c metal2
    }
    select clear
    box values 0 0 0 0
    units $oldunits
    snap $oldsnap
    # what the level above needs: size, labelled pins, every strap of each net
    set ::emmtone_caparray::placed [dict create \
        size [list [::emmtone_caparray::snap [expr {$XA + $NX * $px}]] [::emmtone_caparray::snap $ytop]] \
        top $pins left $lpins straps $straps]
    return [list [expr {$XA + $NX * $px}] $ytop]
}
