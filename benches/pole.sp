pole: each integrator's transconductance and response in its place in the core
* The post script fits p to the OTA's own transconductance (1 MHz..1 GHz, a
* right-half-plane zero folded in), then A, wd and z to the response with p given.
* Integrator 1's A and wd include the damping OTA on bp, which sits in place.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/pole_frame.inc
.include $ROOT/benches/pole_cal_cells.inc
x_pbias vdd 0 pnb pvcm emmtone_bias
.end
