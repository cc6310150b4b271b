pole_code: the pole bench at a code held by --at code=N (design review F4 record)
* The pole bench (pole.sp, pole_frame.inc) with the trim search replaced by a held
* code (code_hold.inc): `make review` runs it at codes 0 and 31 at tt, to show that
* the trim switches' lead does not move the fitted pole with the code (equal R C in
* every capbank branch). Same post script and figures as pole.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/code_hold.inc
.include $ROOT/benches/pole_frame.inc
.end
