osc: the filter as an oscillator in calibration mode, against its small-signal fc
* The corner's code from the trim search at 27 C, then at the corner's conditions:
* an AC run in normal mode (fc_ss_mhz, sqrt(f1 f2)), an AC run in calibration mode
* with a probe current across bp that is zero in DC and transient (its -3 dB width is
* the net damping: damp_neg over normal mode's, tau_us = 2C/g), then calibration mode
* from DC, cal high, the kick for 16 clk_ref cycles (102.4 ns) through a real edge,
* inputs at 1.0 V: the post reads amp_mv, f_osc_mhz (comparator edges), the common
* modes and the added current over 4..9 us, at a 2 ns step limit (design review K3).
* A second run adds a 9.6 MHz tone of 50 mVpp differential at the input:
* tone_shift_pct (gm_in off, so no injection locking).
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5 sin(1.0 0 9.6e6)
vsn src_n 0 dc 1.0 ac -0.5 sin(1.0 0 9.6e6)
iprobe outn outp dc 0 ac 0
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/bp_ac.inc
.control
let fc_ss_mhz = bp_fcv/1e6
echo "fc_ss_mhz = $&fc_ss_mhz"
set fc_ss = "$&bp_fcv"
let bw_norm = bp_f2 - bp_f1
set bw_norm = "$&bw_norm"
op
set vc = "$&v(vdd)"
let idd_norm = -i(vdd)
let cmbp_n = (v(outp) + v(outn))/2
let cmlp_n = (v(xdut.lpp) + v(xdut.lpn))/2
let fc_hz = $fc_ss
wrdata osc_op.txt idd_norm cmbp_n cmlp_n fc_hz
* calibration mode, small signal: the probe alone drives bp (gm_in is off)
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @iprobe[acmag] = 1u
alter vcal dc = $vc
let f_lo = $bp_fc*0.85
let f_hi = $bp_fc*1.15
ac lin 3001 $&f_lo $&f_hi
let hc = abs(v(outp) - v(outn))
meas ac cal_pk max hc
let cal_lim = cal_pk/sqrt(2)
meas ac cal_f1 when hc=cal_lim rise=1
meas ac cal_f2 when hc=cal_lim fall=1
let bw_cal = cal_f2 - cal_f1
let damp_neg = bw_cal/$bw_norm
let tau_us = 1e6/(pi*bw_cal)
echo "damp_neg = $&damp_neg"
echo "tau_us = $&tau_us"
alter @iprobe[acmag] = 0
alter vcal dc = 0
* calibration mode from DC; the kick from 50 ns for 16 cycles of 156.25 MHz
alter @vcal[pwl] = [ 0 $vc 1 $vc ]
alter @vkick[pwl] = [ 0 0 50n 0 50.5n $vc 152.9n $vc 153.4n 0 ]
tran 2n 9u 0 2n
let vout = v(outp) - v(outn)
let cmbp = (v(outp) + v(outn))/2
let cmlp = (v(xdut.lpp) + v(xdut.lpn))/2
let idd = -i(vdd)
wrdata osc.txt vout v(osc) cmbp cmlp idd
* the same with a 9.6 MHz tone of 50 mVpp differential at the input
alter @vsp[sin] = [ 1.0 12.5m 9.6e6 ]
alter @vsn[sin] = [ 1.0 -12.5m 9.6e6 ]
tran 2n 9u 0 2n
let vout = v(outp) - v(outn)
let cmbp = (v(outp) + v(outn))/2
let cmlp = (v(xdut.lpp) + v(xdut.lpn))/2
let idd = -i(vdd)
wrdata osc_tone.txt vout v(osc) cmbp cmlp idd
.endc
.end
