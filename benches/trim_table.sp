trim_table: centre frequency, Q and peak gain at each trim code, at the corner as it is
* Every code 0..31 in turn, one AC of the whole IP each (3..40 MHz, as bp_ac.inc):
* fc = sqrt(f1 f2) of the -3 dB edges, Q = fc/(f2 - f1), gain = the peak in dB.
* At tt (27 C, 1.8 V) it is what the trim search sees. wrdata leaves trim_table.txt
* in the run's folder: code, fc (Hz), Q, gain (dB). Prints the span; no row.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.control
setplot new
set tabplot = $curplot
let code = vector(32)
let fc_hz = vector(32)
let q = vector(32)
let gain_db = vector(32)
let k = 0
while k < 32
  alter vcode dc = $&k
  ac dec 400 3e6 60e6
  let tt_h = abs(v(outp) - v(outn))
  meas ac tt_pk max tt_h
  let tt_lim = tt_pk/sqrt(2)
  meas ac tt_f1 when tt_h=tt_lim rise=1
  meas ac tt_f2 when tt_h=tt_lim fall=1
  let tt_fc = sqrt(tt_f1*tt_f2)
  let tt_q = tt_fc/(tt_f2 - tt_f1)
  let tt_g = db(tt_pk)
  set s_fc = "$&tt_fc"
  set s_q = "$&tt_q"
  set s_g = "$&tt_g"
  set acplot = $curplot
  setplot $tabplot
  destroy $acplot
  let fc_hz[k] = $s_fc
  let q[k] = $s_q
  let gain_db[k] = $s_g
  let k = k + 1
end
wrdata trim_table.txt fc_hz q gain_db
let fc0_mhz = fc_hz[0]/1e6
let fc31_mhz = fc_hz[31]/1e6
echo "fc0_mhz = $&fc0_mhz"
echo "fc31_mhz = $&fc31_mhz"
.endc
.end
