startup: bias start-up on a supply ramp and on a supply step, and idle supply current
* A testbench-side copy of one tail (nfet_01v8 8/2 on nb, drain at 0.5 V) reads the
* reference current (design 10 uA). t0 is when vdd passes 1.62 V: 100 us x 1.62/vdd
* on the ramp. A reference below half its design reads the rest of the run (F3).
* cm_err_mv (design review H2, H7): bp's and lp's common modes 2 us after t0 on the
* ramp, against the op at the corner's supply; the post computes it. t_ready_us (L1, L7):
* on the supply step, from when both stay within 20 mV of the op for good, after 1.62 V.
.include $ROOT/spice/emmtone_core.spice
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vsp src_p 0 1.0
vsn src_n 0 1.0
rsp src_p inp 1k
rsn src_n inn 1k
x_bias vdd 0 nb vcm emmtone_bias
x_core vdd 0 inp inn outp outn 0 0 0 0 0 nb vcm lpp lpn cmc_bp cmc_bp cmc_lp cmc_lp 0 emmtone_core
* the calibration's cells, off (normal mode), as the level above joins them
x_negm vdd 0 outp outn nb 0 0 emmtone_negm
x_cmp vdd 0 lpp lpn nb 0 osc emmtone_cmp
cl_osc osc 0 20f
cl_p outp 0 0.2p
cl_n outn 0 0.2p
x_iref dref nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
viref vprobe dref 0
vprobe vprobe 0 0.5
.control
op
set vc = "$&v(vdd)"
let cmbp_op = (v(outp) + v(outn))/2
let cmlp_op = (v(lpp) + v(lpn))/2
let vdd_op = v(vdd)
wrdata startup_cm_op.txt cmbp_op cmlp_op vdd_op
tran 20n 110u 0 50n
let iref = i(viref)
let vsup = v(vdd)
wrdata startup_ramp.txt iref vsup
let cmbp = (v(outp) + v(outn))/2
let cmlp = (v(lpp) + v(lpn))/2
wrdata startup_cm_ramp.txt cmbp cmlp
meas tran idd avg i(vdd) from=108u to=110u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
alter @vdd[pwl] = [ 0 0 0.1u 0 0.11u $vc ]
tran 2n 10u 0 5n
let iref = i(viref)
let vsup = v(vdd)
wrdata startup_step.txt iref vsup
let cmbp = (v(outp) + v(outn))/2
let cmlp = (v(lpp) + v(lpn))/2
wrdata startup_cm_step.txt cmbp cmlp vsup
.endc
.end
