pole: each integrator's transconductance and response in its place in the core
* Trim search first on the whole IP (AC, 27 C, 1.8 V); a second core shares its trim
* pins (pole_frame.inc). The post script takes the lag pole p from each integrator
* OTA's transconductance in place, 1 MHz..1 GHz (a right-half-plane zero folded in),
* fits A (1 + s/z)/((1 + s/wd)(1 + s/p)) to the in-place response with p given, and
* prints pole_mhz (p) for gm1 then gm2, the fitted gain and zero, gm/C = A wd, and the
* Routh-Hurwitz margin p/p_min (p_min = wn (4Q - 1/Q)/2, Q = 5, wn = 2 pi 10 MHz).
* Integrator 1's A and wd include the damping OTA on bp (the loop's, in place).
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/pole_frame.inc
.end
