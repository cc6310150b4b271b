im3: two-tone IM3 at the bp output, 9.8 and 10.2 MHz, 50 mVpp differential each
* Both tones and both products (9.4, 10.6 MHz) are multiples of 0.2 MHz: the 5 us
* window from 3 us is coherent, so the post script's DFT needs no window function.
vdd vdd 0 {vdd}
vsp tone_p 0 dc 1.0 ac 0.5 sin(1.0 12.5m 9.8e6)
vsp2 src_p tone_p sin(0 12.5m 10.2e6)
vsn tone_n 0 dc 1.0 ac -0.5 sin(1.0 -12.5m 9.8e6)
vsn2 src_n tone_n sin(0 -12.5m 10.2e6)
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
* iref_ua: the reference current read by a testbench-side copy of one tail (nfet_01v8 8/2,
* drain held at 0.5 V by a 0 V probe, as the startup testbench's x_iref), its gate driven by
* a copy of the IP's nb; at the corner's temperature and supply, the sample's mismatch.
e_nb nb_copy 0 xdut.nb 0 1
x_iref dref nb_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
viref vprobe dref 0
vprobe vprobe 0 0.5
.control
op
let iref_ua = i(viref)*1e6
echo "iref_ua = $&iref_ua"
tran 0.25n 8u 0 0.25n
let vout = v(outp) - v(outn)
wrdata im3.txt vout
.endc
.end
