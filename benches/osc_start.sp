osc_start: time from cal rising to the first comparator edge (the start kick, design review K1)
* Code 16 held (mid-range, no search), inputs at 1.0 V, everything common mode at entry:
* cal and kick rise together at 100 ns through real edges, the kick for 16 cycles of
* 156.25 MHz (102.4 ns). The post reads t_first_us, from cal's 50 % point to the first
* rising edge of osc through vdd/2; with none by the end it reads the rest of the run, a
* lower bound. No testbench source touches the filter: the kick alone must start it.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.control
op
set vc = "$&v(vdd)"
alter vcode dc = 16
alter @vcal[pwl] = [ 0 0 100n 0 100.5n $vc ]
alter @vkick[pwl] = [ 0 0 100n 0 100.5n $vc 202.9n $vc 203.4n 0 ]
tran 1n 2.1u 0 1n
let vcal = v(cal)
wrdata osc_start.txt v(osc) vcal
.endc
.end
