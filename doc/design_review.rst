emmtone design review table
===========================

One row for each case of the plan's review (F1..F6), of the second review of the plan
(R2-1), of the review of the first whole-IP cut (C1..C6), of the review of the
signed-off IP (H1..H11), of the review of the calibration plan (K1..K5), of the review
of the repaired IP (L1..L9) and of the common-mode loops' limit cycle (M1): its severity, the fix (or the reason for none) and the test or
run that shows it, with its result now. Unless a
row says otherwise the netlist is emmtone_core extracted from its layout (capacitance
only) with emmtone_bias, emmtone_negm and emmtone_cmp from their schematics. "signoff run" is
``signoff run signoff/emmtone.toml`` (the five locked corners and the crossings
xs_lo_hot_lv, xf_hi_cold_hv, xf_hi_hot_lv; both supplies where the row says so);
"make review" runs the records that no row judges; "make crossings" runs every testbench
once at every crossing (doc/crossings.md). Corner names as in doc/crossings.md. Figures
marked "before H" come from runs made before the H2/H7 (CMFB capacitors), H6 (beta
multiplier) and H8 (bandgap vcm) changes and were not run again (make crossings, the
mismatch samples at xs_lo_hot_lv).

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
     - im3 testbench, every corner (signoff run): -61.1..-43.6 dBc, worst xf_hi_cold_hv
       (row <= -40); 16 mismatch samples there -44.3..-43.3 dBc (H6). ota_im3 (make
       review, schematic leaves): per-OTA -65.0 dBc at
       ss_cold, -72.5 at tt, -64.9 at xf_hi_cold_hv (plan <= -60). Slew ratio I_max/gm
       0.280 V at ss_cold, 0.389 V at tt, 0.278 V at xf_hi_cold_hv: the plan's 0.3 V at
       ss_cold is missed by 20 mV (signoff/pending, review-F1-slew); the two-tone peak it
       guards is 54 mV. Fault deg_narrow (r_deg drawn as res_high_po_0p35, 2.2 times Rs, a
       patch on a copy) fails the q row at every corner: Q 2.81..3.12, or no value where
       the trim runs out (signoff run, faults check; doc/design-notes.md, planted faults 1).
   * - F2
     - high
     - One CMFB a node; sense resistors 4 MOhm a side (10 x the node), each shunted by a
       MIM bypass of 4.3 x its own capacitance; sense capacitor to vcm.
     - cmfb testbench, both loops, every corner (signoff run): PM 70.4 (ss_cold) .. 80.3
       deg at code 0 (row >= 45), 56.0..77.1 deg at each corner's searched code (cmfb_code); every crossing 70.7..74.6 deg (make crossings, before H). The slow
       tail after power-up that this row first left open is H2 and H7 below.
   * - F3
     - high
     - The start-up figure is judged against the reference's design current, from the
       time vdd passes 1.62 V; a dead bias reads the rest of the run; a second run from a
       supply step; idd of the whole IP.
     - startup testbench, every corner (signoff run): 0 us on the ramp, 0.42..0.83 us from
       the supply step (row <= 2 us), idd 327 uA at tt (row <= 600), 203..525 uA over the
       corners (H9). Fault bias_no_startup (the start-up device deleted, a patch on
       a copy) fails the startup row (signoff run, faults check). tests/test_meas.py.
   * - F4
     - high
     - Gain binds Q; every capacitor branch has the same R C, now by construction: every
       unit of C0 and of the bits is one MIM on its own unit switch (C0's gated on vdd).
       The fit carries the lead: A (1 + s/z)/((1 + s/wd)(1 + s/p)), p judged.
     - pole testbench, every corner (signoff run): p 2645..19601 MHz (row >= 200, plan >= 600),
       the loop's Routh-Hurwitz margin 26.3..181.3 (routh.py, each integrator's fitted
       A, p and z; p/p_min of ideal integrators >= 26.7). pole_code at codes 0 and 31, tt (make review):
       p 4618..4906 and 4727..4786 MHz, z 4.53..6.05 and 2.97..3.27 GHz. capbank_rc (make
       review, schematic leaf): R C 0.061..0.064 ns over the 32 codes at tt, 0.097..0.102
       ns at ss_hot, 0.038..0.040 ns at ff_cold: code-independent within 4.6 %, but 0.102
       ns at ss_hot is over the plan's 0.1 ns (signoff/pending, review-F4-rc). Q
       4.66..5.14, gain -0.60..+0.31 dB (tune, every corner, both supplies). model/routh.py
       and the model carry z: tests/test_routh.py holds a net lead (p = 5 wn, z = 4 wn at
       Q = 5, under the lag-only bound) that comes out stable. The loop's Routh-Hurwitz
       margin with each integrator's fitted A, p and z (pole testbench, through routh.py):
       26.3 (xf_hi_cold_hv) .. 181.3 (xs_lo_hot_lv), 47.4 at tt (pole testbench, signoff run).
   * - F5
     - high
     - fc budget: a fifth trim bit (C2); the trim search aims 0.8 % high to centre the
       drift; vcm and the input CM at 1.0 V; wider nb mirrors and loads (C1).
     - tune testbench, every corner, both supplies (signoff run): fc 9.78..10.31 MHz (row
       9.5..10.5), drift 0.20..2.10 % (stretch <= 3 met; the plan's +-0.8 % share not met,
       signoff/pending, review-F5-temperature). tune_code at codes 0 and 31 (make review):
       fc at 27 C from 15.14 (code 0) to 5.35 MHz (code 31) at ss, 23.76 to 8.98 MHz at ff.
       margins (make review, --schematic): least saturation margin 226 mV at ss_cold
       (tail of gm_q), bp CM 0.992 V, lp CM 0.987 V.
   * - F6
     - medium
     - Ringing is half the peak-to-peak from 3 us over the first peak, both from the
       settled value, so the finite-gain DC step is not read as ringing.
     - tests/test_meas.py (a decaying sine plus 2 % DC reads under 1 %, an undamped one
       about 100 %); step testbench, every corner: 1.8e-7..2.5e-6 % (row <= 1).
   * - R2-1
     - medium
     - The output is the bp node, so the detector is part of C1: the output's load is
       0.2 pF +- 0.02 pF a side in all (port condition), a fixed MIM making up a lighter
       detector.
     - tune_load testbench, every corner (signoff run), code found at 0.2 pF and held at 0.18
       and 0.22 pF: 9.79..10.29 MHz (project row fc_load, 9.5..10.5).
   * - C1
     - high
     - Cause, from the operating point at ss, R and C low, 85 C, 1.62 V (schematic): the
       constant-gm current doubles there; the 40/2 loads needed a gate drive of 1.35 V, the CMFB
       output bottomed at 0.27 V with its sink in triode, the CM rose to 1.12 V, gm_in's
       tail sat 70 mV under its Vdsat. Fix: loads 80/2 (16/2), every nb mirror twice as
       wide (Vdsat ~0.2 V), pairs 30/1 (4/1); lvt loads were tried first and latched the
       CM (doc/design-notes.md, emmtone_ota 3, 4).
     - xs_lo_hot_lv is a corner of signoff/emmtone.toml, so every row runs there: Q 4.66,
       gain -0.60 dB at 1.62 V (4.83, -0.30 dB at 1.98 V), function 19.9 dB. The 16
       fixed-seed mismatch samples there, once, outside CI, before H (``signoff sim
       signoff/emmtone.toml tune --corner xs_lo_hot_lv``): fc 9.82..10.00 MHz, Q
       4.40..4.61, gain -0.89..-0.59 dB, all inside the rows. Operating point there
       (margins, make review, --schematic): least margin 92 mV (gm_q's tail), loads 384 mV,
       CMFB output device 159 mV, bp CM 0.988 V, cmc 0.405 V (79 mV, bp CM 1.090 V before H).
   * - C2
     - high
     - Four bits cannot hold every corner two codes from either end with a half step
       that the 5 % window allows (the arithmetic in doc/design-notes.md, emmtone_capbank
       5): the plan's fifth bit, 31 units a side; C0 re-centred for the extraction (13 to
       9 units).
     - The code each tune run chose, extracted (signoff run): 9 (xf_hi_*) .. 28
       (xs_lo_hot_lv), tt 17, ss 10, ff 27: three from the top end of 0..31, and
       xs_lo_hot_lv's mismatch samples reached 30 (tune testbench, after H2's smaller CMFB
       capacitors; before them 5..26, make crossings): the range is no longer centred,
       open (signoff/pending, review-trim-centre).
   * - C3
     - medium
     - Kept the IM3 margin where the bias current is least: the pairs at 30/1, not the
       40/1 that the drift attempt first took (-41.3 dBc there on the schematic).
     - xf_hi_cold_hv is a corner of signoff/emmtone.toml: im3 -43.6 dBc, the worst of the
       eight (signoff run; -43.6 at xf_hi_cold_lv, make crossings, before H). ota_im3 there
       (make review): -64.9 dBc.
   * - C4
     - low
     - One recorded attempt at the resistor TC: the integrator pairs nearer weak
       inversion, whose gm rises with T against Rs (doc/design-notes.md, emmtone_bias 3);
       it works in part.
     - tune drift_pct at xf_hi_hot_lv and the other seven corners in CI: 0.21..2.04 %,
       worst xf_hi_hot_lv (was 3.09 %; every crossing 0.55..2.13 %, make crossings, before
       H); stretch row <= 3 % met.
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
   * - H1
     - high
     - model/routh.py's margin() searches down from today's poles (both scaled, 50 points
       a decade down to 1e-3 sqrt(wu1 wu2)) for the highest unstable p and bisects between
       the last stable and the first unstable point; an undecided point is an error, and
       inf means the whole scan was stable (doc/design-notes.md, real-number model 6).
     - tests/test_routh.py: the review's fitted tt set with p2 at 88.4 MHz, read from
       tests/cases/routh_h1.txt, has margin 1.85 (a fine numpy.roots scan puts its first
       unstable point within one step of 1/margin; unstable down past p1 = 0.4 MHz); a
       loop with two crossings (A = 5) gives the upper one; a loop stable everywhere gives
       inf and no p_min; both orders of unequal poles; garbled input fails.
       doc/model-records.md regenerated (make model-records).
   * - H2, H7
     - high
     - One fault of the bp CM loop: at power-up gm2's inputs on bp hold lp high and bp
       low, the sense node is discharged through the clamps, and it came back only
       through R/2 (Cs + 2 Cb) = 28 us; the bypass and sense MIMs were cut to 6 x 6 and
       28 x 28 um at the same k, both time constants 8.2 times shorter
       (doc/design-notes.md, emmtone_cmfb 4). With the bandgap vcm of H8 a second cause
       appeared on the fast ramp: the reference's start overshoots to about 1.7 V and
       holds both CM loops at the rail (emmtone_bias 6).
     - Project rows. cm_start_ramp (startup testbench, 100 us ramp, every corner, signoff
       run): 0.005..2.90 mV (limit 20), met. cm_start_fast (function testbench, 1 us
       ramp): 52 (xs_lo_hot_lv) .. 918 mV (xf_hi_cold_hv), 171 mV at tt, missed after
       two rounds of recorded attempts (signoff/pending; emmtone_bias 6, 7); with the shunt vcm of before H8 it was
       0.15..12.4 mV (function testbench, every corner, extracted core, runs of the CMFB
       change).
   * - H3
     - medium
     - No change to static mode (the fine bits and the calibration are the fix); the
       datasheet says where the fc margin to the window is least and at which code.
     - doc/datasheet.md, trim section, from the report's tune runs
       (scripts/datasheet.py least_window_margin, tests/test_datasheet.py).
   * - H4
     - low
     - Headers trimmed (Makefile, .ci/run, layout scripts, the model, routh.py,
       bp_ac.inc), hazards' comments above the lines they guard, capital section markers,
       short labels on the sheets with their reasons in doc/design-notes.md, whole-word
       layout procs (KLayout XOR of the core's GDS: no layer differs), "the PDK",
       "testbench", "one per node".
     - Reading the files.
   * - H5
     - low
     - The temperature table's change from 27 C is a signed column.
     - doc/datasheet.md, generated by scripts/datasheet.py from the tune runs over
       temperature (make datasheet).
   * - H6
     - high
     - The beta multiplier's m_n1 and six K units at 8/8 (64 um^2 each, W/L 1 as before,
       the same inversion level), r_b res_high_po_2p85 at the same 15 kOhm; the current
       stays at 10 uA at tt (doc/design-notes.md, emmtone_bias 4).
     - Project rows at xf_hi_cold_hv, 16 fixed-seed mismatch samples (im3 testbench,
       signoff run of the datasheet): im3_mismatch -44.4..-43.3 dBc (limit -40),
       iref_mismatch sigma/mean 2.4 % (limit 3.3 %), the reference current 5.82..6.34 uA
       (was about 10 % sigma, 4.63..6.27 uA over 8 samples). CI runs samples 1..8 (with 16
       it took 32 min, over its 30 min aim): -44.3..-43.4 dBc, 2.6 %.
   * - H8
     - medium
     - vcm from a current-mode (Banba) bandgap on the PDK's vertical PNP, resistor
       ratios only (doc/design-notes.md, emmtone_bias 5). Its second DC state at cold and
       1.62 V (vcm 0.52 V, the core dead), found by the margins record, is removed by an
       error amp unbalanced 1.25 : 1 (emmtone_bias 8): one .op solution from three
       starting points at every corner and both supplies (bias alone).
     - Project row out_cm (tune testbench, every corner, 1.62 and 1.98 V, signoff run):
       0.971..0.981 V (limit 0.95..1.05), was 0.888..1.089 V; vcm 1.004..1.011 V. The
       CMFB holds the output 28..38 mV under vcm.
   * - H9
     - low
     - The datasheet gives idd at every corner with its maximum, and over mismatch at tt.
     - doc/datasheet.md (startup testbench, every corner, signoff run: 203 uA at
       xf_hi_cold_hv .. 525 uA at xs_lo_hot_lv, 327 uA at tt; 8 samples at tt, make
       datasheet: 321..332 uA).
   * - H10
     - low
     - Where the trim pins are described, the deviation from the specification's 4-bit
       trim of about 3 % a step is stated, with its reason (C2) and the step at each
       corner's code.
     - README.md (Cells and ports) and doc/datasheet.md (trim section, generated).
   * - H11
     - low
     - Supply rejection at 10 MHz in the datasheet (psrr testbench, tt, 8 samples); the
       trim target's basis (trim_search.inc), the capbank's R C and the OTA's gain in
       place at today's figures; the rule that the trim pins are never left floating
       (datasheet pin table and operating conditions); tests/cases/ holds the project's
       own test inputs.
     - doc/datasheet.md (psrr testbench, tt, 8 fixed-seed samples, make datasheet): to
       the output CM -6.8..-6.4 dB, to the differential output -46.6..-33.2 dB; reading
       benches/trim_search.inc,
       xschem/emmtone_capbank.sch, xschem/emmtone_ota.sch; tests/cases/routh_h1.txt.
   * - K1
     - high
     - A deliberate start kick inside the IP: emmtone_negm's charge kick, a MIM Ck (0.26 pF)
       held at vss while kick = 0 and switched onto outp while kick = 1, so a charge Ck V(bp)
       leaves bp at kick's rise whatever the pulse's length. The plan's 2 uA current for 16
       clk_ref cycles (102.4 ns) was built first and nearly cancels itself near 10 MHz (a
       rectangular current one oscillation period long adds almost nothing: 8..13 mV start,
       first edge 1.73 us at tt; doc/design-notes.md, emmtone_negm 4 and 5).
     - Row osc_start (osc_start testbench, code 16, inputs at DC, cal and kick rising
       together through real edges, no testbench source on the filter), every corner:
       0.06..0.22 us (ss_hot 0.22 us; signoff run). Fault kick_off (Ck left off its switch, a patch on a copy) fails it
       (no edge within the 2 us run).
   * - K2
     - high
     - The oscillation's amplitude set by the negm cell, not by the integrators, and its
       frequency error cancelled: a crossed lvt 80/0.35 pair in deep weak inversion on a
       tail that tracks the loop's loss (growth margin r 1.26..1.52), and m_c (an nfet a
       side, channel on in normal mode, off in calibration) that takes the pair's capacitance
       and the amplitude's part back off bp. The 30..50 mV window is out of reach for a
       crossed pair with r >= 1.25 (its knee is n Ut, n about 1.6: 79..86 mV); four recorded
       attempts (emmtone_negm 1-3, 8).
     - osc testbench, every corner: row osc_fc (oscillation from the comparator's edges
       against the small-signal fc at the same code) 0.03..0.33 % (ff_cold; the oscillation under fc at every corner); row osc_amp
       75 (ss_cold) .. 146 mV (ff_hot) (missed after four recorded attempts, pending); row osc_growth 0.31..0.60 us (ss_hot), net damping 0.26..0.52 of normal mode's;
       row osc_tone (a 9.6 MHz tone of 50 mVpp at the input, gm_in off) 0..0.0012 % (gm_in's path from inp to bp is -50.8..-57.6 dB with cal = 1 at three MOS corners, doc/design-notes.md, calibration switch).
       The drift line (supply and temperature from the calibration's conditions) is judged
       with the calibrated fc (calibration part 4).
   * - K3
     - medium
     - The calibration phase runs at a 2 ns step limit (osc testbench); the calibrating
       whole IP is timed before it enters CI (calibration part 4).
     - osc testbench: about 3.3 core-minutes a corner (two 9 us runs). The calibrating whole IP
       (logic in d_cosim) is not built yet (calibration part 4).
   * - K4
     - medium
     - The request flop set asynchronously by cal_start and its two-flop synchroniser are
       part of the calibration logic (calibration part 3).
     - Not built yet (signoff/pending, cell-emmtone_cal).
   * - K5
     - high
     - The watchdog clocked by the comparator output is part of the calibration logic
       (calibration part 3); the comparator's output is a clean 1.8 V CMOS edge, held low
       with cal = 0.
     - Not built yet (signoff/pending, cell-emmtone_cal). The comparator alone:
       doc/design-notes.md, emmtone_cmp (scratch testbenches at the eight corners: one
       rising and one falling edge a period, 0.5..0.8 ns edges, held low when off).
   * - L1
     - high
     - The function testbench prints t_ready_us (both common modes within 20 mV of their
       operating point for good, each a mean over 0.2 us, after vdd passes 1.62 V on the 1 us
       ramp); the startup testbench prints it for its supply step; the datasheet gives both
       at every corner beside the 100 us ramp's figure and against the logic's 1024-cycle
       wait (6.55 us). The start of the common-mode reference stays open (cm_start_fast,
       the power-down work).
     - function testbench, 1 us ramp: 2.17 (xs_lo_hot_lv) .. 3.75 us (xf_hi_cold_hv), tt 2.79 us; startup testbench, supply step: 2.19..3.55 us (signoff run); both under the 6.55 us wait by 2.05 us or more (doc/datasheet.md, power-up). cm_start_fast 69..920 mV, pending.
   * - L2
     - medium
     - The dip row and the reference's start at its cause: the power-down work.
     - Not built yet.
   * - L3
     - medium
     - C0 up by two units a side and the code row (3..28): calibration part 2.
     - Today's codes (osc testbench's searches, extracted core): tt 15, ss_hot and ss_cold 8, ff_hot and ff_cold 26, xs_lo_hot_lv 26, xf_hi_cold_hv and xf_hi_hot_lv 8 (tune testbench, signoff run); with negm's
       0.3 pF a side on bp they fell by one or two (signoff/pending, review-trim-centre).
   * - L4
     - medium
     - benches/trim_search.inc bisects: five AC sweeps leave two neighbouring codes about
       10.08 MHz, one more only where an end was never swept, the nearer kept (the lower on
       a tie).
     - One scratch deck ran the exhaustive and the bisecting search on the same run: the
       same code at the eight corners and the 16 tt samples, each after 5 sweeps
       (doc/design-notes.md, testbenches 9); tune at tt 76 -> 28 core-seconds. CI's wall
       and CPU time: the closing note and the README.
   * - L5
     - low
     - make crossings and the xs_lo_hot_lv samples on the finished core: calibration part 2.
     - Not run in this pass; doc/crossings.md still carries figures from before H.
   * - L6
     - high
     - The wait after every rst_n release and pd fall, cal_start during it: calibration
       part 3 (Icarus cases).
     - Not built yet.
   * - L7
     - medium
     - rst_n released only after vdd reaches 1.62 V (the pin table, calibration parts 3 and
       4); the settling measured on the supply step too (startup testbench, t_ready_us).
     - startup testbench's supply step: 2.19..3.55 us after 1.62 V (xf_hi_cold_hv 3.55 us, tt 2.69 us; signoff run).
   * - L8
     - medium
     - negm, the comparator and the kick drawn in the column between gm_q and gm_in:
       calibration part 2. The drawn column is 18.0 um tall (y 152.1..170.1), not the
       plan's 21.8 um; the calibration switch on gm_in's tails is drawn beside gm_in and
       uses none of it (no area added).
     - signoff run signoff/emmtone_core.toml: core_area 58,536 um^2 (limit 60,000).
   * - L9
     - medium
     - The fine bits' half step at each corner's code: calibration part 2 (trim table).
     - Not built yet (signoff/pending, cell-fine-bits).
   * - M1
     - medium
     - A tail bypass (lvt 4/0.5, gate nb) beside gm1's and gm2's input devices; c_bp, c_bn
       7 x 7 keep the CM loops' margin.
     - cm_release at most 0.0012 mV (five corners, 1.98 V); cmfb_pm_code at least 56.0 deg.
