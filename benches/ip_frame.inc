* ip_frame.inc: the whole IP in its testbench surroundings: 1 kOhm a side from the
* source nodes src_p/src_n, the detector's 0.2 pF a side on the output.
.include $ROOT/spice/emmtone_core.spice
.include $ROOT/spice/emmtone.spice
btemp tmon 0 v=temper
.include $ROOT/benches/trim_pins.inc
rsp src_p inp 1k
rsn src_n inn 1k
xdut vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 trim4 emmtone
cl_p outp 0 0.2p
cl_n outn 0 0.2p
