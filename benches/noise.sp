noise: output noise of the trimmed filter, rms over 5..15 MHz
* The 1 kOhm source resistors are in place and their noise counts. The filter is not
* clocked, so .noise is the whole estimate.
vdd vdd 0 {vdd}
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.control
noise v(outp,outn) vsp dec 200 5e6 15e6
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
.endc
.end
