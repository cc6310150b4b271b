* emmtone: 10 MHz, Q = 5 gm-C bandpass filter, SKY130, 1.8 V (1.62..1.98 V, -40..85 C)
* The bias stays schematic; the core is drawn. This level joins the core's test ports:
* each CMFB output to its node's load gates (cmc_* to cmg_*); lpp/lpn stay internal.
.subckt emmtone vdd vss inp inn outp outn trim0 trim1 trim2 trim3 trim4
x_bias vdd vss nb vcm emmtone_bias
x_core vdd vss inp inn outp outn trim0 trim1 trim2 trim3 trim4 nb vcm
+ lpp lpn cmc_bp cmc_bp cmc_lp cmc_lp emmtone_core
* estimated wire loads on the bias lines from the schematic bias to the core
c_w_nb nb vss 20f
c_w_vcm vcm vss 20f
.ends emmtone
