cmfb: phase margin of each common-mode feedback loop (bp and lp), trim code 0
* Each loop is opened between the core's test ports cmc_* (CMFB output) and cmg_*
* (the load gates), which the level above joins, by a 0 V probe: Middlebrook's double
* injection, T = (Tv Ti - 1)/(Tv + Ti + 2), written without the division. Code 0 has
* the least capacitance and so the fastest CM pole.
vdd vdd 0 {vdd}
vsp src_p 0 1.0
vsn src_n 0 1.0
rsp src_p inp 1k
rsn src_n inn 1k
x_bias vdd 0 nb vcm emmtone_bias
x_core vdd 0 inp inn bpp bpn 0 0 0 0 0 nb vcm lpp lpn amp_bp cmc_bp amp_lp cmc_lp 0 emmtone_core
* the calibration's cells, off (normal mode), as the level above joins them
x_negm vdd 0 bpp bpn nb 0 0 emmtone_negm
x_cmp vdd 0 lpp lpn nb 0 osc emmtone_cmp
cl_osc osc 0 20f
cl_p bpp 0 0.2p
cl_n bpn 0 0.2p
* the probes: + on the gate side
vt_bp cmc_bp amp_bp dc 0 ac 0
it_bp 0 cmc_bp dc 0 ac 0
vt_lp cmc_lp amp_lp dc 0 ac 0
it_lp 0 cmc_lp dc 0 ac 0
.include $ROOT/spice/emmtone_core.spice
.control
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
.end
