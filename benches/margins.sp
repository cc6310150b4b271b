margins: saturation margins of the core's devices at the corner (review record)
* |vds| - |vdsat| from the PDK model's own vdsat, one side of each matched pair;
* device names need --schematic (an extraction renumbers them). No row.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.control
op
set least = 1e9
* each device as (block, instance, the PDK model's inner device); lists count from 1
set devs = ( x_gm_in xm_tail_p msky130_fd_pr__nfet_01v8 x_gm_in xm_in_p msky130_fd_pr__nfet_01v8_lvt x_gm_in xm_load_p msky130_fd_pr__pfet_01v8 )
set devs = ( $devs x_gm_q xm_tail_p msky130_fd_pr__nfet_01v8 x_gm_q xm_in_p msky130_fd_pr__nfet_01v8_lvt x_gm_q xm_load_p msky130_fd_pr__pfet_01v8 )
set devs = ( $devs x_gm1 xm_tail_p msky130_fd_pr__nfet_01v8 x_gm1 xm_in_p msky130_fd_pr__nfet_01v8_lvt x_gm1 xm_load_p msky130_fd_pr__pfet_01v8 )
set devs = ( $devs x_gm2 xm_tail_p msky130_fd_pr__nfet_01v8 x_gm2 xm_in_p msky130_fd_pr__nfet_01v8_lvt x_gm2 xm_load_p msky130_fd_pr__pfet_01v8 )
set devs = ( $devs x_cmfb_bp xm_t msky130_fd_pr__nfet_01v8 x_cmfb_bp xm_fb msky130_fd_pr__nfet_01v8 x_cmfb_bp xm_dc msky130_fd_pr__pfet_01v8 )
set devs = ( $devs x_cmfb_lp xm_t msky130_fd_pr__nfet_01v8 x_cmfb_lp xm_fb msky130_fd_pr__nfet_01v8 x_cmfb_lp xm_dc msky130_fd_pr__pfet_01v8 )
let i = 1
while i <= $#devs
  set blk = $devs[$&i]
  let i = i + 1
  set dev = $devs[$&i]
  let i = i + 1
  set mdl = $devs[$&i]
  let i = i + 1
  let vds = abs(@m.xdut.x_core.{$blk}.{$dev}.{$mdl}[vds])
  let vdsat = abs(@m.xdut.x_core.{$blk}.{$dev}.{$mdl}[vdsat])
  let mg = 1000*(vds - vdsat)
  let vds_mv = 1000*vds
  echo "margin_mv_{$blk}_{$dev} = $&mg"
  echo "vds_mv_{$blk}_{$dev} = $&vds_mv"
  if mg < $least
    set least = "$&mg"
  end
end
echo "margin_min_mv = $least"
let cm_bp = (v(outp) + v(outn))/2
let cm_lp = (v(xdut.lpp) + v(xdut.lpn))/2
echo "cm_bp_v = $&cm_bp"
echo "cm_lp_v = $&cm_lp"
echo "cmc_bp_v = $&v(xdut.cmc_bp)"
echo "cmc_lp_v = $&v(xdut.cmc_lp)"
.endc
.end
