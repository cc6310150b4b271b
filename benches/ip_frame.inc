* ip_frame.inc: the whole IP in its bench surroundings, shared by the benches.
* Supply vdd at the corner's {vdd}; static trim pins driven from vcode and vtrimhi
* (trim_pins.inc, set by trim_search.inc); btemp reports the simulator's temperature
* on node tmon (the trim search reads it to put the corner back). The including deck drives the
* source nodes src_p/src_n (input CM 1.0 V); each reaches its pin through 1 kOhm,
* the largest source impedance the IP allows. The bp output carries the detector's
* 0.2 pF a side.
.include $ROOT/spice/emmtone_core.spice
.include $ROOT/spice/emmtone.spice
btemp tmon 0 v=temper
.include $ROOT/benches/trim_pins.inc
rsp src_p inp 1k
rsn src_n inn 1k
xdut vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 trim4 emmtone
cl_p outp 0 0.2p
cl_n outn 0 0.2p
