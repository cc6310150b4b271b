* trim_search.inc: at 27 C and 1.8 V, the code whose sqrt(f1 f2) lies nearest 10.08 MHz;
* then the corner's temperature and supply back. Needs vdd, vcode, vtrimhi, btemp (tmon).
* 10.08 MHz, 0.8 % high: at one code fc falls 1.2..2.0 % from 27 to 85 C and rises
* 0.2..0.5 % to -40 C (tune testbench, the eight corners, signoff run, extracted core).
* fc falls monotonically with the code, so the search bisects: five sweeps leave two
* neighbouring codes lo, hi with f(lo) >= 10.08 MHz > f(hi), one more measures an end
* not yet swept, and the nearer of the two is kept (the lower on a tie): six AC sweeps
* where an exhaustive search makes 32, the same code (doc/design-notes.md, testbenches 9).
* The sweep reaches 60 MHz: code 0's upper edge passes 40 MHz at xs_lo_hot_lv on the schematic.
.control
op
set tcorner = "$&v(tmon)"
set vcorner = "$&v(vdd)"
option temp=27
alter vdd dc=1.8
alter vtrimhi dc=1.8
setplot const
let ts_target = 10.08e6
* f_lo, f_hi < 0: that end not swept yet
let ts_lo = 0
let ts_hi = 31
let ts_flo = -1
let ts_fhi = -1
let ts_sweeps = 0
let ts_probe = 15
while ts_probe >= 0
  alter vcode dc = $&ts_probe
  ac dec 400 3e6 60e6
  let hs = abs(v(outp) - v(outn))
  meas ac ts_pk max hs
  let ts_lim = ts_pk/sqrt(2)
  meas ac ts_f1 when hs=ts_lim rise=1
  meas ac ts_f2 when hs=ts_lim fall=1
  let ts_f = sqrt(ts_f1*ts_f2)
  set ts_fsweep = "$&ts_f"
  destroy
  setplot const
  let ts_sweeps = ts_sweeps + 1
  let ts_fp = $ts_fsweep
  if ts_hi - ts_lo > 1
*   bisecting: the probe becomes the end on its side of the target
    if ts_fp >= ts_target
      let ts_lo = ts_probe
      let ts_flo = ts_fp
    else
      let ts_hi = ts_probe
      let ts_fhi = ts_fp
    end
  else
*   the bracket is two neighbours: the probe was an end not yet swept
    if ts_probe = ts_lo
      let ts_flo = ts_fp
    else
      let ts_fhi = ts_fp
    end
  end
  if ts_hi - ts_lo > 1
    let ts_probe = floor((ts_lo + ts_hi)/2)
  else
    if ts_flo < 0
      let ts_probe = ts_lo
    else
      if ts_fhi < 0
        let ts_probe = ts_hi
      else
        let ts_probe = -1
      end
    end
  end
  if ts_sweeps > 8
    echo "trim search: no bracket after 8 sweeps"
    quit 1
  end
end
if abs(ts_flo - ts_target) <= abs(ts_fhi - ts_target)
  let ts_code = ts_lo
  let ts_fbest = ts_flo
else
  let ts_code = ts_hi
  let ts_fbest = ts_fhi
end
set code = "$&ts_code"
set fsearch = "$&ts_fbest"
* the held code, its high pins at the corner's own supply (pins tied to vdd)
alter vcode dc = $code
alter vtrimhi dc = $vcorner
option temp=$tcorner
alter vdd dc=$vcorner
echo "trim search: code $code after $&ts_sweeps sweeps, centre $fsearch Hz at 27 C, 1.8 V; corner back at $tcorner C, $vcorner V"
.endc
