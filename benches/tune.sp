tune: centre frequency, Q, peak gain and temperature drift of the trimmed filter
* fc = sqrt(f1 f2) of the -3 dB edges; drift_pct at the same code and supply, from 27 C.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
* out_cm_v: the bp common mode at the DC operating point, at the held code and the
* corner's temperature and supply; vcm_v: the bias's common-mode reference there.
.control
op
let out_cm = (v(outp) + v(outn))/2
let vcm_ref = v(xdut.vcm)
echo "out_cm_v = $&out_cm"
echo "vcm_v = $&vcm_ref"
.endc
.include $ROOT/benches/bp_ac.inc
.control
let fc_mhz = $bp_fc/1e6
echo "fc_mhz = $&fc_mhz"
echo "q = $bp_q"
echo "gain_db = $bp_gain_db"
echo "code = $code"
set fc_t = "$bp_fc"
option temp=27
.endc
.include $ROOT/benches/bp_ac.inc
.control
let drift_pct = 100*abs($fc_t - $bp_fc)/$bp_fc
echo "drift_pct = $&drift_pct"
.endc
.end
