tune_load: centre frequency at the ends of the output-load range, code held
* The code is found with 0.2 pF a side and held at 0.18 and 0.22 pF (design review
* R2-1: the bp node is the output, so the detector's capacitance is part of C1). The
* shifts with a bare 0.05 pF detector and with none are printed, judged by no row.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/bp_ac.inc
.control
set fc_nom = "$bp_fc"
alter cl_p c=0.18p
alter cl_n c=0.18p
.endc
.include $ROOT/benches/bp_ac.inc
.control
let fc_mhz = $bp_fc/1e6
let shift = 100*($bp_fc - $fc_nom)/$fc_nom
echo "fc_mhz = $&fc_mhz"
echo "shift_pct_0p18 = $&shift"
alter cl_p c=0.22p
alter cl_n c=0.22p
.endc
.include $ROOT/benches/bp_ac.inc
.control
let fc_mhz = $bp_fc/1e6
let shift = 100*($bp_fc - $fc_nom)/$fc_nom
echo "fc_mhz = $&fc_mhz"
echo "shift_pct_0p22 = $&shift"
alter cl_p c=0.05p
alter cl_n c=0.05p
.endc
.include $ROOT/benches/bp_ac.inc
.control
let shift = 100*($bp_fc - $fc_nom)/$fc_nom
echo "shift_pct_0p05 = $&shift"
alter cl_p c=1e-18
alter cl_n c=1e-18
.endc
.include $ROOT/benches/bp_ac.inc
.control
let shift = 100*($bp_fc - $fc_nom)/$fc_nom
echo "shift_pct_0p = $&shift"
.endc
.end
