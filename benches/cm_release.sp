cm_release: both common-mode loops released from their rails, at the searched code
* The whole IP at the corner's searched code, inputs at 1.0 V (ac for the search) through
* 1 kOhm a side, the detector's 0.2 pF a side, osc into its 20 fF, cal = kick = 0. The
* transient starts from an operating point with the two CMFB outputs held, cmc_bp at
* vdd*rel and cmc_lp at vdd*(1 - rel) (rel, from the row: 0 puts bp's loads fully on and
* lp's at their weakest, 1 the reverse), an initial condition on those two nets alone,
* then lets go for 60 us. cm_pp_mv: the larger peak-to-peak of bp's and lp's common
* modes over 50..60 us; settled loops leave microvolts, a limit cycle near a volt.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.ic v(xdut.cmc_bp) = {vdd*rel} v(xdut.cmc_lp) = {vdd*(1 - rel)}
.control
op
let cmbp_op = (v(outp) + v(outn))/2
let cmlp_op = (v(xdut.lpp) + v(xdut.lpn))/2
print cmbp_op cmlp_op
tran 2n 60u 0 10n
let cmbp = (v(outp) + v(outn))/2
let cmlp = (v(xdut.lpp) + v(xdut.lpn))/2
meas tran bp_hi max cmbp from=50u to=60u
meas tran bp_lo min cmbp from=50u to=60u
meas tran lp_hi max cmlp from=50u to=60u
meas tran lp_lo min cmlp from=50u to=60u
let pp_bp_mv = (bp_hi - bp_lo)*1e3
let pp_lp_mv = (lp_hi - lp_lo)*1e3
let cm_pp_mv = pp_bp_mv
if pp_lp_mv > pp_bp_mv
  let cm_pp_mv = pp_lp_mv
end
print pp_bp_mv pp_lp_mv cm_pp_mv
wrdata cm_release.txt cmbp cmlp v(xdut.cmc_bp) v(xdut.cmc_lp)
.endc
.end
