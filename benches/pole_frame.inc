* pole_frame.inc: the pole testbench's second core and its five AC runs (pole.sp, pole_code.sp,
* core_pole.sp, the model testbench).
* Each node's differential source (dc 0) sits behind a resistor switched between
* 1 mOhm (driven or shorted) and 1 TOhm (free); the common mode stays the CMFBs'.
* gm1 is wired crossed (the loop's inversion): its figures are negated here. The
* including deck biases the second core on pnb and pvcm.
xp vdd 0 pinp pinn pbp pbn trim0 trim1 trim2 trim3 trim4 pnb pvcm plp pln pcb pcb pcl pcl 0 emmtone_core
* the inputs at 1.0 V through 1 kOhm a side, as in the IP's testbench; vpip drives both
* sides in antiphase (bpin follows it), ac 0 here. The flat pwl of vpip, vb and vl is
* for the model testbench's ramps (a transient), which alter it.
vpip pincp 0 dc 1.0 ac 0 pwl(0 1.0 1 1.0)
bpin pincn 0 v = 2.0 - v(pincp)
rpinp pincp pinp 1k
rpinn pincn pinn 1k
cp_lp pbp 0 0.2p
cp_ln pbn 0 0.2p
vb pbp pbx dc 0 ac 0 pwl(0 0 1 0)
rb pbx pbn 1e12
vl plp plx dc 0 ac 0 pwl(0 0 1 0)
rl plx pln 1e12
.control
* gm1 and h1: lp driven
alter rl = 1e-3
alter @vl[acmag] = 1
alter rb = 1e-3
ac dec 40 1e4 1e9
let g1 = -i(vb)
let g1r = real(g1)
let g1i = imag(g1)
wrdata gm_gm1.txt g1r g1i
alter rb = 1e12
ac dec 40 1e4 1e9
let h1 = -(v(pbp) - v(pbn))/(v(plp) - v(pln))
let h1r = real(h1)
let h1i = imag(h1)
wrdata pole_gm1.txt h1r h1i
* gm2 and h2: bp driven
alter @vl[acmag] = 0
alter @vb[acmag] = 1
alter rb = 1e-3
alter rl = 1e-3
ac dec 40 1e4 1e9
let g2 = i(vl)
let g2r = real(g2)
let g2i = imag(g2)
wrdata gm_gm2.txt g2r g2i
alter rl = 1e12
ac dec 40 1e4 1e9
let h2 = (v(plp) - v(pln))/(v(pbp) - v(pbn))
let h2r = real(h2)
let h2i = imag(h2)
wrdata pole_gm2.txt h2r h2i
* gm_in: the input OTA's current into bp, both nodes held, per volt across the inputs
* behind their 1 kOhm (not negated: the input is not crossed)
alter @vb[acmag] = 0
alter rb = 1e-3
alter rl = 1e-3
alter @vpip[acmag] = 0.5
ac dec 40 1e4 1e9
let gi = i(vb)
let gir = real(gi)
let gii = imag(gi)
wrdata gm_in.txt gir gii
alter @vpip[acmag] = 0
.endc
