* emmtone_core: the filter core (drawn in Magic: layout/emmtone_core.tcl)
* C1 dv(bp)/dt = gm_in v(in) - gm_q v(bp) - gm1 v(lp);  C2 dv(lp)/dt = gm2 v(bp)
* An inversion is a crossed pair of wires. The bp node is the output (outp/outn).
* Test ports, joined by the level above (spice/emmtone.spice): lpp/lpn, the lp node,
* for the pole bench's in-place fits; cmc_* (CMFB output) and cmg_* (the load gates
* of the OTAs on that node) are the two ends of each CM loop, for the cmfb bench.
* cal = 1 (calibration, 1.8 V CMOS) turns gm_in's tails off: no input tone on bp.
.subckt emmtone_core vdd vss inp inn outp outn trim0 trim1 trim2 trim3 trim4 nb vcm
+ lpp lpn cmc_bp cmg_bp cmc_lp cmg_lp cal
x_gm_in vdd vss inp inn outp outn nb cmg_bp cal emmtone_ota_in
* damping: bp -> bp with its outputs crossed, a resistor of 1/gm_q across bp
x_gm_q vdd vss outp outn outn outp nb cmg_bp emmtone_ota_q
* gm1: lp -> bp, outputs crossed (the loop's one inversion)
x_gm1 vdd vss lpp lpn outn outp nb cmg_bp emmtone_ota
x_gm2 vdd vss outp outn lpp lpn nb cmg_lp emmtone_ota
x_cmfb_bp vdd vss outp outn vcm nb cmc_bp emmtone_cmfb
x_cmfb_lp vdd vss lpp lpn vcm nb cmc_lp emmtone_cmfb
* C1 and C2: one array in the layout, interleaved, same code on both
x_c1 outp outn vdd vss trim0 trim1 trim2 trim3 trim4 emmtone_capbank
x_c2 lpp lpn vdd vss trim0 trim1 trim2 trim3 trim4 emmtone_capbank
.ends emmtone_core
