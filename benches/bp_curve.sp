bp_curve: the trimmed filter's bandpass response, 3..40 MHz, for the datasheet's plot
* The trim search (27 C, 1.8 V) picks the code, then one AC of the whole IP at the
* corner's conditions with that code (bp_ac.inc). wrdata leaves bp_curve.txt in the
* run's folder: frequency (Hz) and |v(outp,outn)| in dB per 1 V differential source.
* Prints the same fc, Q and gain as the tune testbench; no row judges them here.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/bp_ac.inc
.control
let fc_mhz = $bp_fc/1e6
echo "fc_mhz = $&fc_mhz"
echo "q = $bp_q"
echo "gain_db = $bp_gain_db"
echo "code = $code"
let h_db = db(bp_h)
wrdata bp_curve.txt h_db
.endc
.end
