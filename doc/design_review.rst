# emmtone design review table

One line for each finding of the plan's review (F1..F6) and of the second review
of the plan (R2-n), with the test or run that shows it closed and its result at this
stage. Every figure is from the schematic (xschem leaves, kit models, junction
areas, estimated wire loads); nothing is drawn yet. "signoff run" is
`signoff run signoff/emmtone.toml` (all five corners, both supplies where the row
says so); "make review" runs the records that no row judges.

| id | finding | test or run | result at this stage | status |
|---|---|---|---|---|
| F1 | The loop's Q-fold gain on the integrators' distortion | im3 bench, every corner (signoff run); ota_im3 bench, one emmtone_ota with the loop's two tones at its inputs and its outputs held, and a DC sweep of its input for the slew ratio, ss_cold and tt (make review) | filter IM3 -61.1..-48.0 dBc, worst ss_cold (row <= -40); per-OTA -69.3 dBc at ss_cold, -75.3 dBc at tt (plan <= -60); slew ratio I_max/gm 0.34 V at ss_cold, 0.45 V at tt (plan >= 0.3 V) | closed |
| F2 | CMFB sense resistors put a sub-MHz pole inside the CM loop | cmfb bench, both loops, every corner, sense chains res_high_po_0p35 (signoff run); bp common mode after power-up in the function bench (cm_v, cm_settle_pct) | PM 60.1..70.4 deg (row >= 45), UGF 1.3..3.4 MHz; sense 3.98 MOhm a side (10 x the node), bypass 0.59 pF = 4.3 x the chain's own capacitance, one CMFB a node, identical on bp and lp. After power-up the CM settles without ringing but with a 2.2 us tail: 1.13 V at 1.5 us, 1.024 V at 5.5 us at tt; mean over 3..6 us (cm_v) 1.014..1.079 V over the corners, worst ss_hot (function bench, signoff run) | open: CM tail after power-up (design-notes, emmtone_cmfb 3) |
| F3 | The start-up figure passed a bias that never starts | startup bench, every corner (signoff run): reference current judged against its 10 uA design, ramp to the corner's vdd, t0 at 1.62 V, a second run from zero on a supply step, idd of the whole IP; fault bias_no_startup (start-up branch cut, a patch on a copy); tests in tests/test_meas.py | 0.68..0.75 us (row <= 2 us); idd 316 uA at tt (row <= 600). With the fault, the reference stays at 3e-12..5e-11 A at four corners and reads the rest of the run (10..28 us); at ff_hot it starts on the ramp but not on the step (7.2 us): the faults check catches it | closed |
| F4 | Gain binds Q; the trim switches' code-dependent lead breaks Q and the fit | pole bench, every corner (signoff run); pole_code at codes 0 and 15, tt, and capbank_rc (make review); tune bench q and gain, every corner, both supplies; fit A (1 + s/z)/((1 + s/wd)(1 + s/p)) in benches/emmtone_meas.py with tests | p 3603..5169 MHz (row >= 200, plan >= 600); Routh-Hurwitz margin p/p_min 40.6 at tt. Codes 0 and 15 at tt: p 4021.5 MHz both, z 4.82 / 3.82 GHz (gm1) and 4.41 / 3.65 GHz (gm2): a lead of 2.1..2.7 mrad at 10 MHz whatever the code. Capbank series R C over the 16 codes (capbank_rc, make review): 0.0487..0.0496 ns at tt, 0.064..0.072 ns at ss_hot, 0.034..0.036 ns at ff_cold (plan <= 0.1 ns). Q 4.51..5.15, gain -0.41..+0.58 dB. The routh.py test with a net lead comes with the model | open: routh.py (pending row routh-script) |
| F5 | fc budget with no margin; trim range and headroom short | tune bench, every corner, both supplies (signoff run); tune_code at codes 0 and 15 at ss and ff (make review); margins bench at ss_cold (make review) | fc 9.67..10.43 MHz (row 9.5..10.5); drift 2.59..2.88 % from 27 C (stretch <= 3 met; plan's +-0.8 % share not met). Range at 27 C: code 0 gives 11.43 MHz at ss, code 15 gives 9.30 MHz at ff; codes chosen 2 (ss), 6 (tt), 13 (ff). ss_cold: tail Vds >= 266 mV (plan >= 0.2 V), least saturation margin 140 mV (gm1 tail), bp CM 0.996 V, lp CM 0.992 V; vcm and input CM 1.0 V | open: temperature share (design-notes, emmtone_bias 1) |
| F6 | The step bench read the finite-gain DC step as ringing | tests/test_meas.py: test_ringing_ignores_the_dc_offset_of_a_decayed_step, test_ringing_reads_an_undamped_step_as_about_100 (both signs); step bench, every corner | a decaying sinusoid plus 2 % DC reads under 1 %, an undamped one about 100 %; step: ring 3e-7..1.4e-6 % at 3 us (row <= 1) | closed |
| R2-1 | The output is the bp node, so a detector lighter than 0.2 pF raises fc by up to 3 % | tune_load bench, every corner (signoff run): code found at 0.2 pF a side, then held at 0.18 and 0.22 pF (row fc_load), and, printed only, at 0.05 pF and none | the case held: at ss_hot +2.2 % with 0.05 pF and +3.0 % with none (1.76..2.23 % and 2.37..3.01 % over the corners). Fix: the output's load is 0.2 pF +- 0.02 pF a side in all, a fixed MIM making up a lighter detector (port condition, README); within it fc moves by 0.23..0.29 % and stays 9.67..10.42 MHz at every corner (row fc_load) | closed |
