* cmfb_frame.inc: the core with both common-mode loops opened for cmfb_loops.inc, the bias,
* the calibration's cells off, the detector's load; inputs at 1.0 V through 1 kOhm a side (ac
* for a trim search; cmfb_loops.inc zeroes it); the trim pins from vcode (code 0 unless altered).
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
rsp src_p inp 1k
rsn src_n inn 1k
x_bias vdd 0 nb vcm emmtone_bias
x_core vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 trim4 nb vcm lpp lpn amp_bp cmc_bp amp_lp cmc_lp 0 emmtone_core
* the calibration's cells, off (normal mode), as the level above joins them
x_negm vdd 0 outp outn nb 0 0 emmtone_negm
x_cmp vdd 0 lpp lpn nb 0 osc emmtone_cmp
cl_osc osc 0 20f
cl_p outp 0 0.2p
cl_n outn 0 0.2p
* the probes: + on the gate side
vt_bp cmc_bp amp_bp dc 0 ac 0
it_bp 0 cmc_bp dc 0 ac 0
vt_lp cmc_lp amp_lp dc 0 ac 0
it_lp 0 cmc_lp dc 0 ac 0
.include $ROOT/spice/emmtone_core.spice
.include $ROOT/benches/trim_pins.inc
btemp tmon 0 v=temper
