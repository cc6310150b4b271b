psrr: supply rejection at 10 MHz, output common mode and differential, trimmed filter
* The trim search picks the code; then the inputs' AC is removed and 1 V AC rides on
* vdd. Printed: gains from vdd to the output's common mode and to its differential
* voltage at 10 MHz, in dB (negative: rejected). The differential gain comes from
* mismatch alone, so the datasheet reads it over mismatch samples. No row.
vdd vdd 0 dc {vdd} ac 0
vsp src_p 0 dc 1.0 ac 0.5
vsn src_n 0 dc 1.0 ac -0.5
.include $ROOT/benches/ip_frame.inc
.include $ROOT/benches/trim_search.inc
.control
alter vsp acmag=0
alter vsn acmag=0
alter vdd acmag=1
ac lin 3 9.99e6 10.01e6
let psr_cm = db(abs((v(outp) + v(outn))/2))
let psr_dm = db(abs(v(outp) - v(outn)))
meas ac psr_cm_db find psr_cm at=10e6
meas ac psr_dm_db find psr_dm at=10e6
echo "psr_cm_db = $&psr_cm_db"
echo "psr_dm_db = $&psr_dm_db"
echo "code = $code"
.endc
.end
