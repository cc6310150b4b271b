emmtone design review table
===========================

One row for each case of the plan's review (F1..F6), of the second review of the plan
(R2-1) and of the review of the first whole-IP cut (C1..C6): its severity, the fix (or
the reason for none) and the test or run that shows it, with its result now. Unless a
row says otherwise the netlist is emmtone_core extracted from its layout (capacitance
only) with emmtone_bias from its schematic. "signoff run" is
``signoff run signoff/emmtone.toml`` (the five locked corners and the crossings
xs_lo_hot_lv, xf_hi_cold_hv, xf_hi_hot_lv; both supplies where the row says so);
"make review" runs the records that no row judges; "make crossings" runs every testbench
once at every crossing (doc/crossings.md). Corner names as in doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - Case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - F1
     - high
     - The loop carries gm1's and gm2's distortion Q-fold: both are split-tail
       source-degenerated pairs (res_high_po Rs, gm Rs/2 about 1) at twice the
       current; the pairs' width (30/1) is the compromise of C3 and C4.
     - im3 testbench, every corner (signoff run): -65.5..-43.4 dBc, worst xf_hi_cold_hv
       (row <= -40). ota_im3 (make review, schematic leaves): per-OTA -66.6 dBc at
       ss_cold, -72.5 at tt, -63.6 at xf_hi_cold_hv (plan <= -60). Slew ratio I_max/gm
       0.297 V at ss_cold, 0.389 V at tt, 0.264 V at xf_hi_cold_hv: the plan's 0.3 V at
       ss_cold is missed by 3 mV (signoff/pending, review-F1-slew); the two-tone peak it
       guards is 54 mV. Fault deg_narrow (r_deg drawn as res_high_po_0p35, 2.2 times Rs, a
       patch on a copy) fails the q row at every corner: Q 2.81..3.12, or no value where
       the trim runs out (signoff run, faults check; doc/design-notes.md, planted faults 1).
   * - F2
     - high
     - One CMFB a node; sense resistors 4 MOhm a side (10 x the node), each shunted by a
       MIM bypass of 4.3 x its own capacitance; sense capacitor to vcm.
     - cmfb testbench, both loops, every corner (signoff run): PM 70.7..74.6 deg (row >= 45);
       every crossing 70.7..74.6 deg (make crossings). CM after power-up (function testbench):
       no ringing, but a slow tail on the extracted core: mean over 3..6 us 0.81..1.04 V
       over the corners, at tt 0.86 V at 1.5 us, 0.93 V at 6 us, still rising (0.97..1.00 V
       on the schematic): open (signoff/pending, review-F2-cm-tail).
   * - F3
     - high
     - The start-up figure is judged against the reference's design current, from the
       time vdd passes 1.62 V; a dead bias reads the rest of the run; a second run from a
       supply step; idd of the whole IP.
     - startup testbench, every corner (signoff run): 0 us on the ramp, 0.58..0.94 us from
       the supply step (row <= 2 us), idd 324 uA
       at tt (row <= 600). Fault bias_no_startup (the start-up device deleted, a patch on
       a copy) fails the startup row (signoff run, faults check). tests/test_meas.py.
   * - F4
     - high
     - Gain binds Q; every capacitor branch has the same R C, now by construction: every
       unit of C0 and of the bits is one MIM on its own unit switch (C0's gated on vdd).
       The fit carries the lead: A (1 + s/z)/((1 + s/wd)(1 + s/p)), p judged.
     - pole testbench, every corner (signoff run): p 2294..9314 MHz (row >= 200, plan >= 600),
       the loop's Routh-Hurwitz margin 24.1..100.9 (routh.py, each integrator's fitted
       A, p and z; p/p_min of ideal integrators >= 23.2). pole_code at codes 0 and 31, tt (make review):
       p 4042..4265 and 4129..4171 MHz, z 5.86..6.63 and 3.25..3.39 GHz. capbank_rc (make
       review, schematic leaf): R C 0.061..0.064 ns over the 32 codes at tt, 0.097..0.102
       ns at ss_hot, 0.038..0.040 ns at ff_cold: code-independent within 4.6 %, but 0.102
       ns at ss_hot is over the plan's 0.1 ns (signoff/pending, review-F4-rc). Q
       4.53..5.18, gain -0.74..+0.38 dB (tune, every corner, both supplies). model/routh.py
       and the model carry z: tests/test_routh.py holds a net lead (p = 5 wn, z = 4 wn at
       Q = 5, under the lag-only bound) that comes out stable. The loop's Routh-Hurwitz
       margin with each integrator's fitted A, p and z (pole testbench, through routh.py):
       24.1 (xf_hi_cold_hv) .. 100.9 (xs_lo_hot_lv), 43.1 at tt (pole testbench, signoff run).
   * - F5
     - high
     - fc budget: a fifth trim bit (C2); the trim search aims 0.8 % high to centre the
       drift; vcm and the input CM at 1.0 V; wider nb mirrors and loads (C1).
     - tune testbench, every corner, both supplies (signoff run): fc 9.69..10.31 MHz (row
       9.5..10.5), drift 0.55..2.13 % (stretch <= 3 met; the plan's +-0.8 % share not met,
       signoff/pending, review-F5-temperature). tune_code at codes 0 and 31 (make review):
       fc at 27 C from 13.37 (code 0) to 5.18 MHz (code 31) at ss, 20.51 to 8.38 MHz at ff.
       margins (make review, --schematic): least saturation margin 218 mV at ss_cold
       (tail of gm_q), bp CM 0.992 V, lp CM 0.987 V.
   * - F6
     - medium
     - Ringing is half the peak-to-peak from 3 us over the first peak, both from the
       settled value, so the finite-gain DC step is not read as ringing.
     - tests/test_meas.py (a decaying sine plus 2 % DC reads under 1 %, an undamped one
       about 100 %); step testbench, every corner: 3.1e-7..3.3e-6 % (row <= 1).
   * - R2-1
     - medium
     - The output is the bp node, so the detector is part of C1: the output's load is
       0.2 pF +- 0.02 pF a side in all (port condition), a fixed MIM making up a lighter
       detector.
     - tune_load testbench, every corner (signoff run), code found at 0.2 pF and held at 0.18
       and 0.22 pF: 9.67..10.29 MHz (project row fc_load, 9.5..10.5).
   * - C1
     - high
     - Cause, from the operating point at ss, R and C low, 85 C, 1.62 V (schematic): the
       constant-gm current doubles there; the 40/2 loads needed a gate drive of 1.35 V, the CMFB
       output bottomed at 0.27 V with its sink in triode, the CM rose to 1.12 V, gm_in's
       tail sat 70 mV under its Vdsat. Fix: loads 80/2 (16/2), every nb mirror twice as
       wide (Vdsat ~0.2 V), pairs 30/1 (4/1); lvt loads were tried first and latched the
       CM (doc/design-notes.md, emmtone_ota 3, 4).
     - xs_lo_hot_lv is a corner of signoff/emmtone.toml, so every row runs there: Q 4.53,
       gain -0.74 dB at 1.62 V (4.83, -0.16 dB at 1.98 V), function 19.8 dB. The 16
       fixed-seed mismatch samples there, once, outside CI (``signoff sim
       signoff/emmtone.toml tune --corner xs_lo_hot_lv``): fc 9.82..10.00 MHz, Q
       4.40..4.61, gain -0.89..-0.59 dB, all inside the rows. Operating point there
       (margins, --schematic): least margin 79 mV (gm_in's tail), loads 265 mV, CMFB sink
       168 mV, bp CM 1.090 V, cmc 0.384 V.
   * - C2
     - high
     - Four bits cannot hold every corner two codes from either end with a half step
       that the 5 % window allows (the arithmetic in doc/design-notes.md, emmtone_capbank
       5): the plan's fifth bit, 31 units a side; C0 re-centred for the extraction (13 to
       9 units).
     - The code each tune run chose, extracted: 5 (xf_hi_*) .. 26 (xs_lo_*), tt 13, ss 6,
       ff 22, at every locked corner and crossing (signoff run and make crossings; README
       table, doc/crossings.md): at least three from either end of 0..31.
   * - C3
     - medium
     - Kept the IM3 margin where the bias current is least: the pairs at 30/1, not the
       40/1 that the drift attempt first took (-41.3 dBc there on the schematic).
     - xf_hi_cold_hv is a corner of signoff/emmtone.toml: im3 -43.4 dBc, the worst of all
       corners and crossings (-43.6 at xf_hi_cold_lv, make crossings). ota_im3 there
       (make review): -63.6 dBc.
   * - C4
     - low
     - One recorded attempt at the resistor TC: the integrator pairs nearer weak
       inversion, whose gm rises with T against Rs (doc/design-notes.md, emmtone_bias 3);
       it works in part.
     - tune drift_pct at every crossing (make crossings) and at xf_hi_hot_lv in CI:
       0.55..2.13 %, worst xf_hi_hot_lv (was 3.09 %); stretch row <= 3 % met.
   * - C5
     - low
     - This table, in reStructuredText, in doc/; the other documents moved under doc/.
     - The file.
   * - C6
     - low
     - File headers trimmed: the core and top SPICE keep their title and the test ports'
       meaning; each testbench keeps its title and what an engineer would not expect; the
       measurement module's docstring says only how it reports a failure.
     - Reading the files: spice/, benches/, benches/emmtone_meas.py.
