cal_exit: from calibration back to normal mode, the time for the tone selection to settle
* The whole IP at the searched code: calibration mode from DC (cal high, the kick for
* 16 cycles of 156.25 MHz from 50 ns, through real edges), oscillating until cal falls at
* 3 us; the 10 and 25 MHz tones of the function testbench (25 mVpp differential each) are
* on throughout (gm_in off until cal falls). The post reads t_settle_us: from cal's fall
* to when bp's differential output stays within 1 % of its own peak from its settled
* waveform (the last 1 us, folded on the tones' common 0.2 us period).
vdd vdd 0 {vdd}
vsp tone_p 0 dc 1.0 ac 0.5 sin(1.0 12.5m 10e6)
vsp2 src_p tone_p sin(0 12.5m 25e6)
vsn tone_n 0 dc 1.0 ac -0.5 sin(1.0 -12.5m 10e6)
vsn2 src_n tone_n sin(0 -12.5m 25e6)
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.control
op
set vc = "$&v(vdd)"
alter @vcal[pwl] = [ 0 $vc 3u $vc 3.0005u 0 ]
alter @vkick[pwl] = [ 0 0 50n 0 50.5n $vc 152.9n $vc 153.4n 0 ]
tran 0.5n 8u 0 0.5n
let vout = v(outp) - v(outn)
let vcal = v(cal)
wrdata cal_exit.txt vout vcal
.endc
.end
