* cmfb_loops.inc: the phase margin of each common-mode loop (bp, lp) by Middlebrook's
* double injection at the probes vt_*/it_* between cmc_* and amp_*, both ac 0 at the start
* (the deck places them, + on the gate side): T = (Tv Ti - 1)/(Tv + Ti + 2), written without
* the division. Prints pm_deg (one a loop), ugf_mhz_* and dc_loop_db_*.
.control
* the inputs' ac (for a trim search) off: the loops alone are driven
alter @vsp[acmag]=0
alter @vsn[acmag]=0
foreach loop bp lp
  alter @vt_{$loop}[acmag]=1
  ac dec 40 1e3 3e9
  let tv = -v(amp_{$loop})/v(cmc_{$loop})
  set pv = "$curplot"
  alter @vt_{$loop}[acmag]=0
  alter @it_{$loop}[acmag]=1
  ac dec 40 1e3 3e9
  let ia = i(vt_{$loop})
  let tvv = {$pv}.tv
  let t = (tvv*ia - (1 - ia))/((tvv + 2)*(1 - ia) + ia)
  let tm = abs(t)
  let tph = 180/pi*cph(t)
  meas ac f_ugf when tm=1 fall=1
  meas ac ph_ugf find tph when tm=1 fall=1
  * negative feedback at DC (phase near 0, a turn aside) or no figure
  let ph0 = tph[0] - 360*floor((tph[0] + 180)/360)
  if abs(ph0) > 90
    echo "cmfb: the $loop loop is not negative feedback at DC (phase $&ph0 deg)"
    quit 1
  end
  * the unwrapped phase may start a turn off: bring it into (-360, 0]
  let ph_w = ph_ugf - 360*ceil(ph_ugf/360)
  let pm_deg = 180 + ph_w
  let t0_db = db(tm[0])
  echo "pm_deg = $&pm_deg"
  let ugf_mhz = f_ugf/1e6
  echo "ugf_mhz_$loop = $&ugf_mhz"
  echo "dc_loop_db_$loop = $&t0_db"
  alter @it_{$loop}[acmag]=0
end
.endc
