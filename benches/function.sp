function: the whole IP from power-up selects the 10 MHz tone over a 25 MHz one
* Also printed: cm_v and cm_settle_pct, the bp common mode over 3..6 us after the
* 1 us supply ramp (design review F2); no row judges them.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsp tone_p 0 dc 1.0 ac 0.5 sin(1.0 12.5m 10e6)
vsp2 src_p tone_p sin(0 12.5m 25e6)
vsn tone_n 0 dc 1.0 ac -0.5 sin(1.0 -12.5m 10e6)
vsn2 src_n tone_n sin(0 -12.5m 25e6)
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.control
tran 0.5n 6u 0 0.5n
let vin = v(src_p) - v(src_n)
let vout = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn))/2
wrdata function.txt vin vout vcmo
.endc
.end
