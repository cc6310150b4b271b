* emmtone: 10 MHz, Q = 5 gm-C bandpass filter, SKY130, 1.8 V (1.62..1.98 V, -40..85 C)
* The bias stays schematic; the core is drawn. This level joins the core's test ports:
* each CMFB output to its node's load gates (cmc_* to cmg_*); lpp/lpn stay internal.
* cal = 1 is the calibration mode: gm_in off (inside the core), the negative-gm cell on
* bp and the comparator on lp powered; kick starts the oscillation; osc is the
* comparator's output to the calibration logic. Normal mode: cal = 0, kick = 0.
.subckt emmtone vdd vss inp inn outp outn trim0 trim1 trim2 trim3 trim4 cal kick osc
x_bias vdd vss nb vcm emmtone_bias
x_core vdd vss inp inn outp outn trim0 trim1 trim2 trim3 trim4 nb vcm
+ lpp lpn cmc_bp cmc_bp cmc_lp cmc_lp cal emmtone_core
x_negm vdd vss outp outn nb cal kick emmtone_negm
x_cmp vdd vss lpp lpn nb cal osc emmtone_cmp
* estimated wire loads on the bias lines from the schematic bias to the core
c_w_nb nb vss 20f
c_w_vcm vcm vss 20f
* estimated wire loads of the schematic leaves negm and cmp, placed in the column
* between gm_q and gm_in (about 30 um of met2/met3 from the node bundle a side)
c_w_negm_p outp vss 5f
c_w_negm_n outn vss 5f
c_w_cmp_p lpp vss 5f
c_w_cmp_n lpn vss 5f
c_w_cal cal vss 10f
c_w_kick kick vss 5f
.ends emmtone
