pole_code: the pole testbench at a code held by --at code=N (F4 record)
* Shows that the trim switches' lead does not move the fitted pole with the code.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/code_hold.inc
.include $ROOT/benches/pole_frame.inc
.include $ROOT/benches/pole_cal_cells.inc
x_pbias vdd 0 pnb pvcm emmtone_bias
.end
