* trim_search.inc: at 27 C and 1.8 V, the code whose sqrt(f1 f2) lies nearest 10.08 MHz;
* then the corner's temperature and supply back. Needs vdd, vcode, vtrimhi, btemp (tmon).
* 10.08 MHz, 0.8 % high: at one code fc falls 1.2..2.0 % from 27 to 85 C and rises
* 0.2..0.5 % to -40 C (tune testbench, the eight corners, signoff run, extracted core).
* The sweep reaches 60 MHz: code 0's upper edge passes 40 MHz at xs_lo_hot_lv on the schematic.
.control
op
set tcorner = "$&v(tmon)"
set vcorner = "$&v(vdd)"
option temp=27
alter vdd dc=1.8
alter vtrimhi dc=1.8
set code = -1
set besterr = 1e99
setplot const
let k = 0
while k < 32
  alter vcode dc = $&k
  ac dec 400 3e6 60e6
  let hs = abs(v(outp) - v(outn))
  meas ac ts_pk max hs
  let ts_lim = ts_pk/sqrt(2)
  meas ac ts_f1 when hs=ts_lim rise=1
  meas ac ts_f2 when hs=ts_lim fall=1
  let ts_f = sqrt(ts_f1*ts_f2)
  let ts_err = abs(ts_f - 10.08e6)
  if ts_err < $besterr
    set besterr = "$&ts_err"
    set code = "$&k"
    set fsearch = "$&ts_f"
  end
  destroy
  setplot const
  let k = k + 1
end
if $code < 0
  echo "trim search: no code gave a peak"
  quit 1
end
* the held code, its high pins at the corner's own supply (pins tied to vdd)
alter vcode dc = $code
alter vtrimhi dc = $vcorner
option temp=$tcorner
alter vdd dc=$vcorner
echo "trim search: code $code, centre $fsearch Hz at 27 C, 1.8 V; corner back at $tcorner C, $vcorner V"
.endc
