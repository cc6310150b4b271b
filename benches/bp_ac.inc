* bp_ac.inc: one AC of the whole IP; sets bp_fc = sqrt(f1 f2) (Hz), bp_q, bp_gain_db.
.control
ac dec 400 3e6 40e6
let bp_h = abs(v(outp) - v(outn))
meas ac bp_pk max bp_h
let bp_lim = bp_pk/sqrt(2)
meas ac bp_f1 when bp_h=bp_lim rise=1
meas ac bp_f2 when bp_h=bp_lim fall=1
let bp_fcv = sqrt(bp_f1*bp_f2)
let bp_qv = bp_fcv/(bp_f2 - bp_f1)
let bp_gv = db(bp_pk)
set bp_fc = "$&bp_fcv"
set bp_q = "$&bp_qv"
set bp_gain_db = "$&bp_gv"
.endc
