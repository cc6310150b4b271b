function: the whole IP from power-up selects the 10 MHz tone over a 25 MHz one
* cm_err_mv (design review H2): bp's and lp's common modes, each the mean over 0.2 us
* (a common period of the tones) from 2 us after vdd passes 1.62 V, against the op at the
* searched code and the corner's conditions; the post computes it. t_ready_us (L1): from
* when both, each a mean over 0.2 us, stay within 20 mV of that op for good, after 1.62 V.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsp tone_p 0 dc 1.0 ac 0.5 sin(1.0 12.5m 10e6)
vsp2 src_p tone_p sin(0 12.5m 25e6)
vsn tone_n 0 dc 1.0 ac -0.5 sin(1.0 -12.5m 10e6)
vsn2 src_n tone_n sin(0 -12.5m 25e6)
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.control
op
let cmbp_op = (v(outp) + v(outn))/2
let cmlp_op = (v(xdut.lpp) + v(xdut.lpn))/2
let vdd_op = v(vdd)
wrdata function_cm_op.txt cmbp_op cmlp_op vdd_op
tran 0.5n 6u 0 0.5n
let vin = v(src_p) - v(src_n)
let vout = v(outp) - v(outn)
let cmbp = (v(outp) + v(outn))/2
let cmlp = (v(xdut.lpp) + v(xdut.lpn))/2
wrdata function.txt vin vout cmbp cmlp
.endc
.end
