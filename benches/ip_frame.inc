* ip_frame.inc: the whole IP in its testbench surroundings: 1 kOhm a side from the
* source nodes src_p/src_n, the detector's 0.2 pF a side on the output.
.include $ROOT/spice/emmtone_core.spice
.include $ROOT/spice/emmtone.spice
btemp tmon 0 v=temper
.include $ROOT/benches/trim_pins.inc
rsp src_p inp 1k
rsn src_n inn 1k
xdut vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 trim4 cal kick osc emmtone
* cal and kick as the logic drives them, 1.8 V CMOS through 100 Ohm: low here (normal
* mode); the calibration testbenches give them edges (alter @vcal[pwl], @vkick[pwl]).
vcal cal_drv 0 dc 0 pwl(0 0 1 0)
rcal cal_drv cal 100
vkick kick_drv 0 dc 0 pwl(0 0 1 0)
rkick kick_drv kick 100
* osc drives the logic's synchroniser input and its wire, 20 fF (estimate)
cl_osc osc 0 20f
cl_p outp 0 0.2p
cl_n outn 0 0.2p
