step: ringing after a 20 mV differential input step
* ring_pct is half the peak-to-peak from 3 us after the step over the first peak, both
* from the settled value: bp keeps a small finite-gain DC step (design review F6).
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5 pwl(0 1.0 0.5u 1.0 0.501u 1.010)
vsn src_n 0 dc 1.0 ac -0.5 pwl(0 1.0 0.5u 1.0 0.501u 0.990)
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.control
tran 1n 4.5u 0 1n
let vout = v(outp) - v(outn)
wrdata step.txt vout
.endc
.end
