tune_code: the bandpass figures at a code held by --at code=N (trim-range record)
* fc27_mhz is what the trim search would see at that code (27 C, 1.8 V). No row.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/code_hold.inc
.include $ROOT/benches/bp_ac.inc
.control
let fc_mhz = $bp_fc/1e6
echo "fc_mhz = $&fc_mhz"
echo "q = $bp_q"
echo "gain_db = $bp_gain_db"
option temp=27
alter vdd dc=1.8
alter vtrimhi dc=1.8
.endc
.include $ROOT/benches/bp_ac.inc
.control
let fc27_mhz = $bp_fc/1e6
echo "fc27_mhz = $&fc27_mhz"
.endc
.end
