# emmtone_core layout

![emmtone_core layout](emmtone_core_layout.png)

The core as `make layout` draws it (layout/emmtone_core.tcl with the blocks' procs in
layout/), rendered by scripts/layout_png.py: 266.8 x 219.4 um, 58,536 um^2 by sign-off's
LVS figure (the plan's budget is 60,000). Left, the capacitor array (C1 and C2); the node
bundle in met3; the OTA column (gm2, gm1, gm_q, gm_in from the bottom); right, the two
CMFBs, whose 28 x 28 um sense capacitors lie over their resistor fields. Every device is
the PDK's Magic generator's; each script places the devices and draws every wire itself.

gm_in's calibration switch (the four devices that xschem/emmtone_ota_in.sch adds on the
tails' gates: pass, pull-down and the inverter making calb) is its own small block,
emmtone_cal_switch (layout/emmtone_cal_switch.tcl), 8.2 x 12.3 um, placed right of gm_in
at x 162.2..170.5, y 182.1..194.4: in the strip between the small OTAs and the right
channel, which the core's vss and vdd met3 tracks cross (they drop their via2 on its
straps), so it adds no area. Its NMOS sit in a p+ tap ring on vss and its PMOS in an
n-well with an n+ tap ring on vdd, as in the OTAs. Its nb_sw pin is level with gm_in's nb
pin (one 0.6 um piece of met2: the tails' gates); its nb pin goes to the nb track, and
cal rises on its own met3 track, left of cmg, to the top edge (port 20, after cmg_lp).
The free space between gm_q and gm_in (y 152.1..170.1, the OTA column's width), kept for
the calibration's negm, comparator and kick source, is untouched.

Checked by `signoff run signoff/emmtone_core.toml`: zero DRC errors in the PDK's KLayout
deck and Magic's full rules, LVS match against build/netlist/emmtone_core.spice (the
shorted dummies dropped), extraction with capacitance only. Density and antenna rules are
not run by sign-off for this cell (its notes say so).

## Matching, and the figure each choice protects

| where | what is drawn | the figure it protects |
|---|---|---|
| input pairs (every OTA) | ABBA, shorted dummies at both ends; 1/5 OTAs' 4/1 drawn as two 2/1 fingers a side | differential offset and its CM-to-differential conversion; gm1 = gm2 for wn; Q (gm/gm_q) |
| tails (every OTA) | ABBA with dummies, row shifted by the least 0.1 um step that clears the src band | equal tail currents, so no DC across the degeneration (the split tail's premise, F1 IM3) |
| tail bypass (gm1, gm2) | m_by_p and m_by_n mirror images about the OTA's axis, each outside its own src vertical; D S D, the source the middle stripe with one short jumper to the vertical; drains up beside the ring to the pair's output tracks, crossing no src track | src_p = src_n and the least wiring on them (the lag pole, the degeneration at GHz: 21.15..21.48 fF a src node, 21.04..21.27 without the bypass); no output-to-src feedforward |
| loads (emmtone_ota) | ABBA over BAAB (two-row common centroid) with dummies | output CM balance and the integrator's gain A (Q, gain rows) |
| gm1 and gm2 | one cell placed twice, same orientation | gm1 = gm2, hence wn and the equal lag poles that the Routh-Hurwitz margin assumes (pole row) |
| guard rings | p+ ring (vss) round each OTA's NMOS and resistor, n-well ring (vdd) round its loads | substrate noise and current from the capacitor switches kept off the pairs and sources (noise, IM3) |
| C1 and C2 | one array of 160 unit tiles, columns c1p c2p c1n c2n c2n c1n c2p c1p repeated, each bit point-symmetric about the array centre, 58 dummy tiles round it | C1 = C2 (wn and Q), p = n on each node (no CM-to-differential conversion), the trim step (fc row, code margins) |
| capacitor straps | every column's strap crosses the same buses and shields | equal top-plate wiring on the four nets: extracted totals within 0.2 % (C0 of each bank) |
| CMFB sense chains | 8 snaked segments, column order p1 n4 n3 p2 n2 p3 p4 n1 (the n chain the p chain's mirror), dummy strips at both ends | the CM sense sees (outp + outn)/2: no differential signal turned into CM or back (cmfb_pm, CM level) |
| CMFB bypass caps | c_bp and c_bn mirror images | the same |
| CMFB error pair | m_s and m_r as two halves each, ABBA with dummies | CM error against vcm (the output's CM, headroom) |
| node wiring | bundle vss lpp lpn vss outp outn vss; every tap crosses all seven tracks with its via on its own track | outp/outn and lpp/lpn extracted within 0.6 % and 0.3 % of each other; bp to lp coupling 6.5 / 6.6 fF, nearly equal both ways |

## What the extraction adds, and what it leaves out

- On each node about 0.53..0.57 pF in all beyond the devices' own models (outp 564 fF,
  lpp 532 fF, from `signoff extract`), of which 68..74 fF is the core's own wiring. Part
  of it is Magic counting the met4 over each MIM's top plate as met4-to-met3 wiring
  (about 6 fF a unit), which the plate itself screens: the extracted C is a few percent
  high. The trim absorbs it; C0 was cut from 13 to 9 units so that the extracted codes
  stay 5..25 (doc/design-notes.md, emmtone_capbank 6).
- The switch adds little to the nodes it touches (`signoff extract`): nb_sw (the tails'
  gates) couples 1.04 fF to src_n and 0.69 fF to src_p, cal 1.0 fF to calb; cal, static,
  crosses the bp channel's met4 lines at the top edge: 0.11 fF to outp, 0.08 fF to outn.
  With cal = 0 the filter's figures are those without it (core_pole at tt, ss_hot and
  ff_cold within 0.02 MHz of the figures before the switch).
- Magic gives resistor bodies no wiring capacitance: the coupling of the CMFB sense
  chains to c_s's bottom plate (vcm) above them, about 29 fF a side by Magic's own
  coefficients, is not in the extraction; it loads both sides alike.
