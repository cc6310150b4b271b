* code_hold.inc: the review records' stand-in for the trim search: holds the code
* given as the parameter code (signoff sim ... --at code=N) at the corner as it is,
* the pins' high level left at the corner's supply. Needs vcode and vtrimhi
* (trim_pins.inc, through ip_frame.inc). Sets code. Never used by a testbench that a row
* judges.
vcode_in ncode_in 0 {code}
rcode_in ncode_in 0 1meg
.control
op
let k_in = v(ncode_in)
if k_in < 0 or k_in > 31
  echo "code_hold: code $&k_in is not in 0..31"
  quit 1
end
set code = "$&k_in"
alter vcode dc = $code
echo "code held: $code at the corner"
.endc
