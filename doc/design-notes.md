# emmtone design notes

Each design failure met, with its cause and fix, block by block, in the order met.
A figure names the run that made it (bench, corner, netlist). Attempts at a limit
that is still missed are numbered; after three recorded attempts a limit may stay
pending as out of reach.

## emmtone_ota (integrator OTA)

Sizes and their reasons, from the sheets (xschem/emmtone_ota*.sch carry the sizes alone):
- m_load 80/2 (8 x 10), 50 uA: L = 2 for output resistance; W so that |Vgs| is about
  1.21 V at tt, which keeps cmc >= 0.3 V where the constant-gm current doubles (ss, low R,
  85 C, 1.62 V: design review C1); |Vds| >= 0.6 V at 1.62 V.
- m_in lvt 30/1 (6 x 5), 50 uA, near weak inversion: gm rises with T against Rs's TC
  (fc drift, emmtone_bias 3); the low Vgs leaves the tail its Vds at the C1 crossing;
  40/1 cost IM3 where the current is least (C3). L = 1 keeps the lag pole above 1 GHz.
- r_deg 4.0 kOhm (res_high_po_0p69, 7.4 um) between the split tails: gm Rs/2 about 1
  halves gm and cuts the pair's third-order term (F1); gm_eff follows the same
  res_high_po as the bias.
- m_tail 40/2, five times the nb diode (8/2 at 10 uA): Vdsat about 0.2 V, Vds >= 0.3 V
  at every corner and crossing.
- m_by lvt 4/0.5 (2 x 2), gate on nb, drain and source those of m_in on its side (gm1
  and gm2 only, emmtone_ota): small for src's capacitance and nb's coupling to the CM
  (20/0.5 nfet_01v8 until then; Layout 13); off in use (src 0.29..0.40 V against nb
  0.64..0.73 V); when the input common mode falls until src nears the tails' Vdsat, it
  carries the tail's current from the same output, so the node that the OTA drives keeps
  its pull-down (note 6). gm_q has none: its inputs and outputs are on the same node, where a
  starving tail lets bp rise, the way its CM loop already pulls.
- Gain in place is 33..35 dB (pole testbench, extracted core), under the plan's 40 dB:
  the CMFB sense resistors and the other OTAs load the node; gm_q and gm_in are set with
  that loss (Filter core 1).
- emmtone_ota_q and emmtone_ota_in are 1/5 copies at the same density (16/2 loads, one
  cmc serves every OTA on a node), their pairs lvt 4/1 as one finger each side split in
  two 2/1 fingers (a 2-finger 4/1 lvt fails the model's check); 6 and 4 Rs units set
  gm_q and gm_in as ratios of the integrator's Rs, drawn from the same unit cell. Their
  distortion is not magnified by the loop, so their degeneration is free to set the
  ratios; gm_in's W = 4 keeps its tail in saturation on the fixed input CM at the C1
  crossing.

1. **Tail out of headroom (first sizing).** Pair nfet_01v8_lvt 5/1 at 50 uA: the
   source sat at 0.216 V at tt (a DC run of the pair with outputs held at 1.0 V and
   inputs at 1.0 V, kit tt models). Cause: body effect (Vsb 0.2 V) lifted Vgs to
   0.78 V. Fix: pair 10/1 (2 fingers): source at 0.288 V at tt and 0.251 V at
   ss_cold, so the 20/2 tail keeps Vds >= 0.25 V.
2. **Longer pair for gain lost the excess-phase pole.** Pair 20/2 raised the
   integrator's DC gain in place by 2.6 dB (pole testbench, tt, schematic, with
   stand-in bias and CMFB), but its own transconductance had -0.88 deg at 10 MHz and
   -65 deg at 1 GHz with a rising magnitude (outputs held at 1.0 V). Cause: Cgs
   (about 0.2 pF at 20/2) across vgs of a degenerated device diverts the signal
   current of Rs/2 away from the channel: Gm = gm/(1 + gm Zs + s Zs Cgs), a lag at
   (1 + gm Rs/2)/(Rs/2 Cgs), near 0.8 GHz. Fix: back to 10/1 (pole testbench: lag pole
   1.36..1.72 GHz at tt). The integrator's gain in place stays near 33..35 dB,
   below the 40 dB target; the loss it adds to the damping is folded into gm_q.

3. **Headroom lost at the ss, low R and C, 85 C, 1.62 V crossing (design review C1).**
   Q 3.84 and gain -1.72 dB there (tune, schematic). The operating point (margins
   bench, --schematic, crossing xs_lo_hot_lv): the constant-gm current, which goes as
   1/(mu Cox R^2), doubled (idd 577 uA against 316 uA at tt); the 40/2 PMOS loads then
   needed |Vgs| 1.35 V, the CMFB output cmc bottomed at 0.267 V with its sink m_fb in
   triode (-17 mV), the node CM rose to 1.12 V and the loads kept 141 mV of margin; gm_in's
   tail, whose pair sits on the fixed 1.0 V input CM, had 214 mV across it, 70 mV under
   its Vdsat. Fix: loads twice as wide (80/2, 16/2 in the 1/5 OTAs), so cmc sits 0.09 V
   higher; every nb mirror twice as wide at the same current (m_nb 8/2, tails 40/2 and
   8/2, CMFB m_t 4/2 and m_fb 8/2), so the tails' Vdsat falls from ~0.28 to ~0.2 V;
   input pairs wider (30/1, 4/1), which lowers their Vgs and lifts the source.
   Then at that crossing Q 4.53, gain -0.74 dB at 1.62 V (tune testbench, signoff run,
   extracted core); the 16-sample mismatch run there is in doc/design_review.rst, C1.
4. **lvt PMOS loads, tried first for C1, latched the common mode.** With pfet_01v8_lvt
   loads (|Vgs| 0.78 V) cmc must sit near 1.0 V, but the CMFB's follower m_f (nfet_01v8,
   Vgs 0.87 V with 1 V of body bias) can lift cmc only to vdd - 0.87 V: at tt the bp
   and lp CM latched at 1.65 V with y at vdd (an .op of the whole IP). An lvt follower
   16/0.5 brought CM to 1.037 V, but m_dc then ran in triode (Vsd 0.13 V) and the CM
   error depended on the follower's Vgs. Cause: the level shift y - cmc = Vgs(m_f) has no
   room when the loads' Vgs is small. Fix: regular loads, made wider (note 3).
5. **A 2-finger 4/1 lvt pair failed the model check** (Pclm < 0 in nlowvt_model.21): the
   bin is taken from the total width while the 2 um fingers' size parameters
   extrapolate, as in emmtone_capbank 1. The 1/5 OTAs' pairs are single 4/1 fingers;
   the layout may split each into two 2/1 fingers (a bin that works).
6. **The two common-mode loops held a rail-to-rail limit cycle at 1.96..1.98 V (design
   review M1).** Released from cmc_bp and cmc_lp held at opposite rails (cm_release
   testbench, searched code, 1.98 V, 60 us), the bp and lp common modes swung in antiphase
   near 2.5 MHz: 1866 mV peak-to-peak at tt, 1672 (xs_lo_hot_lv) .. 1877 mV (xf_hi_cold_hv)
   over 50..60 us (signoff sim, extracted core, nine of the ten runs). Read at tt: cmc moved
   0.55..1.0 V, y 1.1..1.88 V, the sense nodes 0.7..1.45 V (the clamps on). Cause: a common
   mode near vss starves the tails of the OTAs whose inputs sit on it (gm2 on bp, gm1 on
   lp), which takes the other node's pull-down away: bp low drives lp high, which holds bp
   low through gm1's full tail, and the mirror state is as stable. Each CMFB breaks its
   state but overshoots into the other: a relaxation cycle that the small-signal margins
   (45..73 deg) do not show. Attempts (scratch decks of the whole IP at the corner's code,
   schematic core, 20..30 us, unless said):
   - 6a. An lvt follower m_f (cmc's top 145 mV higher): 1874 mV at tt. The loads are already
     nearly off at cmc = 1.0 V (80/2 at |Vgs| 0.98 V: 1.8 uA against 50 uA), so the range
     was not the limit.
   - 6b. 5 uA into y while sns > vcm + 50 mV (an ideal source, against the slow pull-up of y
     through the replica m_dc): cmc reached 1.7 V; 1940 mV at tt.
   - 6c. A clamp on each output, lvt nfet from vdd with its gate on vcm, in the CMFB: 1/0.5
     settled tt, ff_hot and xf_hi_cold_hv, not ss_hot (1803 mV) or xs_lo_hot_lv (1615 mV);
     10/0.5 left xs_lo_hot_lv at 1523 mV. Ideal clamps showed what level is needed: 0.3 V
     at tt, above 0.45 V (1461 mV) and at most 0.6 V (settled) at xs_lo_hot_lv. The clamp's
     level, vcm - Vgs, falls at ss while the level where the tails starve rises: no clamp
     from a fixed gate tracks it.
   - 6d. Fix at the starving tail (m_by above). In all three OTAs: lvt 10/1 settled every
     corner but leaks in use; nfet_01v8 10/1 left xs_lo_hot_lv at 1359 mV; 20/1 settled
     every corner; 10/0.5 in gm1 and gm2 alone settled every corner on the schematic, but
     on the extracted core (signoff sim cm_release) xs_lo_hot_lv at code 27 still held
     1334 mV, a slower cycle (1.2 MHz, common modes 0.44..1.77 V): there the tails carry
     83 uA and the bypass's Vgs sits near its Vth, so it saves only part of the tail. On that
     extraction with the bypass doubled or quadrupled (scratch, both releases, 60 us) the
     loops settle in about 5 and 3 us. Taken first: 20/0.5 (2 x 10 um, drawn at the tail
     row's ends).
   - 6e. 20/0.5 on the extracted core (signoff run): cm_release met, but the pole testbench
     found a net lead at xs_lo_hot_lv (no lag pole to fit: the bypass's source junctions,
     gate overlap and wiring put about 18 fF on each src node, which shortens the
     degeneration at GHz), and cmfb_code fell 2..3 deg at every corner, to 44.4 deg at
     ff_cold (lp loop, code 26). That run's netlist with the bypass removed gave 46.1 deg;
     with its gates on an ideal copy of nb, 46.1 deg too: the gates' overlap couples the
     output CM into nb, which feeds every tail. Scratch edits of that extraction: nfet_01v8
     6/0.15 (its higher short-channel Vth) left xs_lo_hot_lv cycling at 1319 mV; lvt 2/0.5 at
     1505 mV; lvt 4/0.5 settled it, the pole fitted at every corner, and the leakage in use
     is at most 0.12 uA (xs_lo_hot_lv, 1.62 V; schematic op). Taken: lvt 4/0.5, source in
     the middle stripe (Layout 13), and c_bp, c_bn 7 x 7 for the CM loops' margin
     (emmtone_cmfb 5).
7. **The loads' junction areas swapped by an edit of the sheet.** The edit that gave the
   bypass its source on the middle stripe (ad/as, pd/ps swapped) replaced the first copy of
   the same attribute string, which was m_load_n's and m_load_p's: the schematic netlist
   gave each 80/2 load five drain stripes' area and four source stripes'. Found by reading
   the change's diff. No signoff row rested on it (every row runs on the extracted core;
   LVS does not compare areas); the margins record of that day (make review, --schematic)
   did. Fix: the loads' attributes restored; edits of a sheet go by device name.

## Benches and measurements

1. **Trim search found no peak.** `meas ... when h=max(h)` needs an exact hit of the
   sampled maximum and fails; a peak found as the zero of deriv(|h|) returned the
   same frequency for every code. Fix: the centre frequency is sqrt(f1 f2) of the
   -3 dB edges, which for a second-order bandpass is exactly its centre, and the
   search compares that.
2. **Pole fit returned a zero at 1e-12 Hz.** The zero was scaled by the frequency
   normalisation the wrong way round (b0/(b1/scale) for b0/(b1 scale)); found on
   the first real fit, and the tests now recover z of both signs on a known
   response.
3. **A right-half-plane zero escaped the pole row.** With the 20/2 pair the fit gave
   p = 22.6 GHz and z = -0.9 GHz: the lag at wn came from the zero, and p alone would
   have passed a loop with 0.8 GHz of net excess phase. Fix: the judged pole folds a
   right-half-plane zero in (1/p_lag = 1/p + 1/|z|), and the fit spans 10 kHz..1 GHz;
   a left-half-plane zero (the trim switches' lead) is left out, so the figure never
   gains from it.

## emmtone_capbank

Sizes and their reasons, from the sheet (xschem/emmtone_capbank.sch carries the sizes alone):
every capacitor is one unit MIM with its own unit switch from its bottom plate to vss, the
bits' switches on their trim pin and C0's on vdd, always on, so C0's branch R*C tracks the
bits' at every corner and code (design review F4) and the layout draws one tile,
interleaved with the other bank (doc/layout.md). The switch is nfet_01v8 2/0.15 at
Vds = 0 (no DC through a branch, deep triode); a wide multi-finger device would land in
another model bin, so there is one unit switch per unit. An off unit adds about 3 fF in
series (the switch's drain junction). The branch R*C is 0.061..0.064 ns at tt and up to
0.102 ns at ss_hot (capbank_rc testbench, make review, schematic leaf; pending review-F4).

1. **Model fatal at ff on a 2-finger switch** (6/0.15 nf=2): the bin is picked from
   the total width while the size-dependent parameters come from the 3 um finger,
   and at ff they extrapolate to non-physical values. Fix: every bit is 2^k separate
   3/0.15 unit switches, one for each unit capacitor; each bit's R*C equals the
   unit's at every corner, and mismatch is drawn per unit.
2. **First R*C match off** (C0 branch 0.0454 ns against 0.0481 ns for the switch
   branches, tt): the switch's resistance includes its diffusion. Fix: the C0
   resistors 1.03 um long (res_high_po_5p73). Today's bank (after the rescaling in
   Filter core 2): R*C 0.0487..0.0496 ns over all 16 codes at tt, 0.064..0.072 ns at
   ss_hot, 0.034..0.036 ns at ff_cold (capbank_rc testbench, make review, schematic).
3. **A single C0 resistor cannot be that small**: 26 Ohm is below the 5.73 um
   model's contact head (about 59 Ohm). Fix: C0 in 5 pieces of 0.40 pF, each on its
   own 131 Ohm resistor.
4. **A metal resistor for tracking** (res_generic_m1, whose TC is near the channel's)
   simulated as a negative milliohm resistance with these model files; dropped.

5. **The trim range had no spare code (design review C2), so the bank has a fifth
   bit.** With 4 bits the codes at 27 C were 1 (ff, high R and C) to 15 (ss, low R and
   C), the last one. Arithmetic: those two crossings need a capacitance ratio of 1.73
   at one code (fc at the same code), so putting them two codes from either end with
   C = C0 + code Cu needs (1 + 13x)/(1 + 2x) >= 1.8, x = Cu/C(0) >= 0.082: a first
   step of 8.2 %, half a step 4.1 %, which with the 1.6..2.2 % temperature drift leaves
   nothing of the 5 % window. With 5 bits, codes 2..29 need x >= 0.034 (half a step
   1.7 %). The bank is now 13 C0 units (9 after extraction, note 6) and 31 trim units a side, every unit one MIM on
   its own switch (C0's switches on vdd, always on), so every branch has the same R C
   at every corner, as F4 asks, without the C0 resistors. Sized from tune_code at codes
   0 and 31 at three corners (fc27 ratio 2.46..2.54): unit 8.15 um, codes chosen at
   27 C 5 (ff, high R and C) .. 28 (ss, low R and C), tt 14 (tune testbench, every locked
   corner and crossing, schematic). The extracted codes are in the README table.

6. **Extraction moved every code down by about five.** With C0 at 13 units the
   extracted core chose codes 0 (ff, high R and C) .. 21 (ss, low R and C), tt 8 (tune,
   signoff/emmtone.toml's corners, extracted), against 5 .. 26 on the schematic. Cause:
   about 0.53 pF more on each node in the extraction (wiring, and met4 over each MIM's
   top plate counted again as wiring, about 6 fF a unit), some 10 % of C(0). Fix: C0 at
   9 units: extracted codes 5 (xf_hi) .. 25 (xs_lo), tt 12, at least three from either
   end at every corner (same testbench, extracted).

## emmtone_bias

1. **The first sizing left the temperature budget open.** The constant-gm loop makes
   gm follow 1/Rb, and res_high_po's TC (TC1 +514e-6) carries straight into fc:
   with the lvt beta multiplier (m_n1 1/1, K = 6, Rb 15 kOhm) fc drifts 2.6..2.9 %
   from 27 C at one code (tune testbench, drift_pct, all corners, both supplies,
   schematic), against the plan's +-0.8 % temperature share. The stretch row
   (<= 3 %) is met; the budget is not, and no attempt at it is recorded yet: the
   plan's remedies (an opposite-TC resistor in Rb, or a deliberate gm-versus-T
   slope from different inversion levels) are for the next pass. fc itself holds
   the 5 % window at every corner (tune testbench).
2. **A missing start-up hides at one corner.** With
   the start-up branch removed (tests/faults/bias_no_startup.patch), the bias stays
   at 3e-12..5e-11 A at four corners but still starts on the 100 us ramp at ff_hot
   (startup testbench); the start-up pull-down (m_s2 0.42/1 on gp while su is high) is
   what makes every corner start, within 0.68..0.75 us of 1.62 V (startup testbench,
   all corners, schematic).

3. **fc drift, attempt 1 (design review C4): the pairs nearer weak inversion.** The
   drift is res_high_po's TC (+514e-6/K) through gm ~ 1/Rb and through the
   degeneration Rs. The PDK models no resistor with a negative TC (every tc1 in
   models_resistors.spice is positive), so a composite Rb cannot cancel it. A
   deliberate gm-versus-T slope can: the bias current goes as 1/(mu R^2), and a pair in
   weak inversion has gm = I/(n kT/q), which then rises with T, against Rs/2 rising.
   The integrator pairs went from 20/1 to 40/1 at the same 50 uA: drift from 27 C fell
   from 2.5..2.6 % to 1.6..2.2 % at 85 C and from 1.5..1.6 % to 0.2..0.4 % at -40 C
   (tune testbench, xf_hi_hot_lv, ss_hot, xf_hi_cold_lv, schematic). But the weakly
   inverted pair is less linear where the bias current is least: IM3 at ff, high R and
   C, -40 C, 1.98 V went from -44.1 to -41.3 dBc (im3 testbench, schematic; design review
   C3 asks that margin be kept). The pairs are now 30/1: IM3 -43.3 dBc there, drift
   1.9..2.25 % hot and 0.7..0.8 % cold (same runs). It works in part: what is left is the
   hot side, and the trim search aims 0.8 % high (10.08 MHz) to centre it. gm_q went from
   7 units to 6 to take back the Q that the larger gm added.

4. **Reference current under mismatch (design review H6).** The 1/1 lvt beta multiplier and
   its 0.35 um r_b gave the reference about 10 % sigma (im3 testbench, xf_hi_cold_hv, 8 samples,
   extracted core). m_n1 and the six K units are now 8/8 (W/L 1 as before: the same
   inversion level at 10 uA, 64 um^2 each, each its own instance), r_b is
   res_high_po_2p85 at the same 15 kOhm (L 130.7), and the reference stays at 10.0 uA at tt,
   so the trim codes stay put. Bias alone, 30 fixed seeds at xf_hi_cold_hv (scratch deck,
   schematic): sigma/mean 2.1 %, 5.79..6.29 uA.
   Failed first cut: the PMOS mirror was also made 64/16 nf=8 (1024 um^2 each). The three
   gates on gp (about 15 pF) slowed the start-up on the supply step: the current overshot to
   37 uA and took 1.15..2.47 us to come within 5 % (startup testbench, all eight corners,
   extracted core; 5 corners over the 2 us limit). The mirror adds little to the spread
   (32/8 against 64/16: 2.13 against 2.06 %, same 30 seeds), so it is back at 32/8 nf=4:
   the step start-up is 0.45..0.83 us again (startup testbench, all corners).
5. **The common-mode reference (design review H8).** The shunt reference (Vgs(m_v) + I r_2)
   times a divider followed the resistor corner through the constant-gm current: vcm
   0.919..1.119 V. It is now a current-mode (Banba) bandgap on the PDK's vertical PNP
   (pnp_05v5_W3p40L3p40, Q1 and 8 units): the error amp holds va = vb, each branch carries
   Vbe/R1 + ln(8) Vt/R0, m_b3 copies it into R2, vcm = (R2/R1)(Vbe + (R1/R0) ln(8) Vt),
   resistor ratios only. vcm 0.9970..1.0022 V over the eight corners at 1.62, 1.8 and 1.98 V
   (scratch deck, bias alone, schematic); 0.9975..1.0027 V in the tune testbench after the trim
   search (vcm_v, all corners, 1.62 and 1.98 V, extracted core). The bp common mode there is
   0.963..0.972 V (out_cm_v): the CMFB holds the output about 30..37 mV below vcm, more
   than the 20 mV assumed; that offset is the CMFB's. vcm now comes from R2 (443 kOhm), and
   the CMFB's sense capacitors return to it: both CM loops' phase margin is 62.4..77.9 deg
   and their UGF 0.86..2.56 MHz (cmfb testbench, eight corners, signoff run, extracted
   core), against 68.2..77.0 deg and 1.16..3.87 MHz with the shunt vcm; the row (>= 45 deg)
   holds.
   The PNP in the PDK's combined models (libs.tech/combined, which signoff loads) carries the
   typical dkispp5x at every process corner; libs.tech/ngspice moves Is by -21/+21 % at
   ss/ff, about 5 mV of Vbe and 4 mV of vcm. Under mismatch vcm has about 11 mV sigma (30
   seeds, xf_hi_cold_hv, bias alone), shared by the error pair, m_b1..3 and the resistors
   (each made 4 times larger took it to 9.5, 10.3 and 10.5 mV).
   Failed start-up attempt: sensing va (m_s3 lvt on va, a light node) in place of vcm left a
   second operating point at cold, where both PNPs barely conduct and va = vb = I R1: vcm
   0.42..0.50 V at ff_cold 1.98 V and xf_hi_cold_hv 1.62 and 1.98 V (scratch deck, .op).
   m_s3 senses vcm again (threshold ~0.6 V). That state was not gone: see note 8.
6. **Open: vcm on a fast supply (the 1 us ramp and the 10 ns step); row cm_start_fast
   missed.** On the 10 ns step the reference starts, but m_s4 and then the error amp pull
   gb past its operating point (va and vb lag, R1 534 kOhm with the amp's gates), vcm clips
   near vdd, and the amp slews gb back at its tail over the gb capacitance (~0.15 V/us):
   vcm is within 10 mV 3.7..7.9 us after the step (scratch deck, ss_cold, xf_hi_cold_hv,
   xs_lo_hot_lv, extracted core; c_vcm cut from 1.8 to 0.29 pF, m_b1..3 from 32/16 nf=4
   to 16/16 nf=2, m_s4 0.42/2). The 1 us ramp of the function testbench shows the same
   fault, and the merged tree misses cm_start_fast at every corner: 95 (xs_lo_hot_lv) ..
   930 mV (xf_hi_cold_hv), 256 mV at tt (function testbench, signoff run, extracted core;
   the 100 us ramp's cm_start_ramp is met, 0.007..2.6 mV). Probe (function deck at tt
   with vcm, gb, va, vb, su2, nb, cmc_bp written out): gb is pulled to 0.39..0.60 V
   (1.01 V at the operating point) while su2 waits for vcm to pass ~0.6 V, the m_b
   currents spike, vcm reaches 1.69 V at 1.2 us and falls back with R2 times its load,
   443 kOhm x ~3.6 pF (c_vcm and both CMFBs' 28 x 28 um c_s) = 1.6 us; while vcm is above
   ~1.2 V both common modes sit at the rail (1.70 V at 1.8 V) and leave it only when vcm
   comes back, at 3 us. The cause is the start of the reference: its release is sensed on
   the slow vcm node, and gb has ~7 pF of mirror gates at a 1.25 uA tail.
   Attempts, each a scratch copy of the function deck at tt (and at ss_cold, xf_hi_cold_hv where given) (extracted core; cm error 2 us after vdd
   passes 1.62 V, the row's measure on the probe's 1 ns grid, 569 mV unchanged):
   (a) the overshoot clamp m_cl from 0.42/1 to 4/1 and 10/0.5: 208 and 111 mV, vcm still
   1.5 V at 1.5 us; (b) m_b1..3 at 8/8 (a quarter of the gate area) and the amp's tail at
   2.5 uA: gb back at its operating point by 1.2 us, but vcm at 1.6 V, 671 mV; (c) m_s4's
   pull limited by a series nfet on nb (0.8/2, 1.6/2 and 4/2, about 1, 2 and 5 uA): 318,
   153 and 125 mV, the release still late; (d) c_s to vss instead of vcm: both CM loops
   oscillate (0.4..1.7 V), so the CMFB's stability depends on c_s returning to the
   high-impedance vcm, and a buffered, stiff vcm is no way out either; (e) the vcm branch
   4 and 6 times (m_b3 m=4, 6, R2 a quarter and a sixth) with (b): 37 and 22 mV at tt,
   but 527 and 422 mV at ss_cold 1.62 V (the CMs held at the rail until 3.2 us) and 69
   and 33 mV at xf_hi_cold_hv, for 8 and 13 uA more in a bias at its 40 uA budget;
   (f) with (b) and (e) at 4 times, the release sensed on the current (m_s3 on a replica,
   pfet_01v8_lvt 2/8 on gb into 1.8 MOhm of res_xhigh_po_0p35, a node with no load), with
   and without m_s4's pull limited to about 5 uA: 19 and 28 mV at tt, 431 and 46 mV at
   ss_cold: su2 now falls while gb is above its operating point, but after the release
   va rises faster than vb (one PNP against R0 and eight) and the error amp itself pulls
   gb past its operating point, so vcm still reaches 1.4..1.6 V; (g) a capacitor on va
   (1.5, 3 and 4 pF) to slow it to vb's pace: the reference collapses (va R1 C of 0.8..2
   us while the PNPs are off; 865..973 mV). None was taken. What is left: a reference loop
   whose start is damped by design (the va and vb time constants matched over the whole
   start, the release on the current as in (f)), analysed as a loop rather than tried a
   knob at a time; the row stays pending (signoff/pending) with its best figure, today's
   design.
7. **cm_start_fast, second round: pre-biased and limited starts; row still missed.** Baseline
   (function testbench, signoff run, extracted core, bias schematic): 256.2 mV at tt, 566.6 mV
   at ss_cold, 929.6 mV at xf_hi_cold_hv. Each attempt below is on a scratch copy of that deck
   at the searched code (tran to 3.5 us; the cm error as the row measures it, 2 us after vdd
   passes 1.62 V, mean over 0.2 us; the unchanged sheet gives 256.2 mV there at tt). All use
   the vcm branch 4 times (m_b3 four units, r_2 L 111, R2 C ~0.4 us), tt unless named.
   (h) A clamp in place of the pull: m_s4 (lvt 2/0.5, gate su2) from gb to a pfet diode (lvt
   16/4..16/1) fed by an nb mirror (5..30 uA): 152..977 mV (52 mV with m_b1..3 at 8/8). The
   switch's source sits at ~1.06 V, the body effect nearly turns it off, gb creeps down at
   ~1 V/us and the release comes late.
   (i) The clamp as a switched diode on gb (lvt 16/2 nf=2, its source switched from vdd by a
   pfet on su2's inverse) and a switched nb-mirror sink (15..30 uA), the amp's tail at 2.5 uA:
   gb is at its operating point 0.3 us after vdd passes 1.62 V, but the release on vcm comes
   while va is still above vb, the amp pulls gb 55 mV past (0.955 against 1.010 V; at 16/16
   a 40 mV step of gb is +60 % current) and vcm reaches 1.34..1.51 V: 70..133 mV. With the
   release delayed ~0.2 us (su2 held by 0.5 pF to vdd, m_s3 0.42/4): 58..98 mV. With m_b1..3
   at 8/8 (gb ~3 pF instead of ~13 pF) and the diode 8/4 at 4 uA: 10.8 mV at tt, 492 mV at
   ss_cold, 138 mV at xf_hi_cold_hv.
   (j) The reference's loop gain (Middlebrook's double injection at gb; bias alone on the
   corner models): today fc 0.31..0.40 MHz, PM 63.5..65.1 deg (eight corners); with m_b1..3
   at 8/8, the vcm branch 4 times and the tail at 2.5 uA, fc 0.90..1.21 MHz and PM 42.8..44.5
   deg, which rings after the release; a 40 x 40 um MIM (3.2 pF) through 60 kOhm on gb (a
   zero) gives fc 0.60..0.85 MHz, PM 77.4..78.0 deg (tt, ss_cold, ff_hot).
   (k) That loop with today's pull (m_s4 0.42/2 until vcm > 0.6 V): 6.9 mV at tt, 120 mV at
   xf_hi_cold_hv (vcm 1.88 V), and at ss_cold the reference collapses after the release
   (vcm 0.14 V at 3 us): the MIM's far node still holds the old gb and pulls it back up. The
   same pull on that node too: 38..45 mV at tt, 34..103 mV at xf_hi_cold_hv, 514..562 mV at
   ss_cold: gb is pulled to 0.45..0.51 V (0.687 V at the operating point), vcm reaches 1.53 V,
   and although gb is back by 1.5 us, vcm comes down from 1.21 to 1.05 V only by 3 us (the
   CMFBs' c_s chains, 3.4 us), with both common modes held.
   (l) The pull limited to nb mirrors (~10 uA on gb and on the MIM's node) and released on a
   fast replica of the vcm branch (an 8/8 unit into 443 kOhm, m_s3 on it): 7.8..15 mV at tt,
   but at ss_cold the release comes with va at 0.15..0.3 V, below the lvt pair's threshold:
   the amp is dead, gb drifts up, the reference collapses (vcm 0.11..0.25 V at 3 us), and
   su2's pull-up (m_sp2 0.42/8 on nb) barely conducts at ss_cold, so it restarts late. With
   the release also waiting for va (an lvt 1/1 on va in series with m_s3): 28..32 mV at tt,
   478..493 mV at ss_cold (the pull runs on while va lags: gb 0.58 V, vcm 1.5 V).
   (m) The pull through a pfet follower that stops at a replica of m_b (x1 = vdd - Vsg at a
   share of nb): 17.7 mV at tt, 68 mV at xf_hi_cold_hv, no start at ss_cold 1.62 V (the
   replica's and the follower's Vsg, ~0.95 + ~0.6 V, leave the nb sink no headroom).
   (n) (l)'s limited pull (nb mirrors 8/2 on gb and on the MIM's node) released on the replica
   and va together, with the error pair cut from 40/4 nf=4 to 20/2 nf=2 (a quarter of the
   gate, so va and vb are ~4 times faster while the PNPs are off): 7.0 mV at tt, 38.1 mV at
   ss_cold, 13.3 mV at xf_hi_cold_hv; with the pulls at 5/2: 11.0, 69.7 and 11.4 mV. With the
   pair kept and R0, R1 halved instead (twice the branch current, the vcm branch two units):
   9.9 mV at tt, 49.1 mV at ss_cold. vcm still peaks at 1.27..1.47 V, because the pull runs
   on until va is up (gb 0.93 V against 1.01 V at tt). The closest so far, at 50.7 uA for
   the bias at tt (bias alone, .op; 40.0 uA today: the vcm branch 4 times, the replica, the
   2.5 uA tail), but the quarter-size pair and m_b1..3 at 8/8 would about double their
   shares of vcm's mismatch sigma (~5.5 and ~3.9 mV, note 5), about 11 -> 15 mV
   (an estimate, not run); r_2 at L 111 also puts vcm 12..15 mV high (L ~109.4 wanted).
   (o) (n) with the load mirror m_la/m_lb cut from 10/16 to 5/8 (it starts cold, at vdd with
   the pair off, and must follow the pair at the release), the pull stopped once a replica
   of the branch current is up (m_s4k on an inverter of vrep) while the release still waits
   for va, pulls 8/2 on gb and 6/2 on c_gb's node, r_2 L 109.6 (vcm 0.9991..1.0024 V, bias
   alone, eight corners): function testbench, signoff runs (extracted core, bias
   schematic): cm_err_mv 9.1 tt, 16.9 ss_hot, 11.2 ss_cold, 1.9 ff_hot, 5.3 ff_cold, 2.6
   xs_lo_hot_lv, 30.5 xf_hi_cold_hv, 14.7 xf_hi_hot_lv; select_db 19.9..20.6. It misses at
   xf_hi_cold_hv: c_gb's node is pulled less than gb there (1.28 against 1.07 V at the
   release), then pulls gb up through r_z, the current sags (vcm 0.76 V at 1.4 us) and
   returns with ~0.45 us. The pull on that node at 7/2 and 8/2: 30.8 and 31.2 mV there; a
   pfet switch across r_z during the pull: 23.9 mV there but 47 mV at ss_cold; c_gb
   40 x 40 without r_z (PM 80 deg with this smaller amp): 52 mV there, 131 mV at ss_cold.
   Its costs: the bias at 50.7 uA at tt (bias alone, .op; 40.0 today: the vcm branch 4
   times +6.9, the replica +2.3, the tail +1.25 uA), and vcm's mismatch sigma 15.0 mV
   against 11.3 mV today (30 seeds, xf_hi_cold_hv, bias alone); m_b1..3 back at 16/16 take it
   to 12.3 mV (the pair at 40/4 nf=4: 13.0; the load at 10/16: 14.2), but with 16/16 or
   12/12 the start misses at ss_cold (54 and 28 mV, scratch deck).
   Causes: nb is PTAT and the bandgap current flat (bias alone, .op: nb 7.6..12.2 uA, the
   branch 2.12..2.43 uA, nb/I 3.16..5.64 over the eight corners), so no pre-bias or limit
   taken from nb lands within ~20 % of the operating point everywhere; and until the PNPs
   conduct, va and vb are slow (R1 with ~1.3 pF of pair gates, ~0.7 us) and the lvt pair may
   be off (ss_cold), so a pull released on the current leaves a dead amp and one released on
   va overshoots; any vcm overshoot then leaves the c_s chains' 3.4 us tail. None was taken;
   the sheet is unchanged. What is left: (o)'s structure (faster va, vb and ed; a limited pull
   stopped on a replica of the current, released on va) is the closest; it needs the series
   R-C on gb without a memory (or a compensation that stores no charge the pull leaves
   behind) for xf_hi_cold_hv, and a way back to ~11 mV of vcm sigma with the light gb (a
   lower R1 at more current in place of the quarter-size devices is one).

8. **A second DC state of the reference at cold, 1.62 V: the core dead.** The margins record
   (`make review`, --schematic, ss_cold, signoff's ngspice set-up) read every device of the
   core at Vds ~0: its .op had landed on vcm 0.506 V, va = vb = 0.609 V, bp at 0 V and lp at
   vdd. Bias alone with a load of 3.6 pF on vcm and a .nodeset near that state (va = vb =
   0.6 V, vcm 0.5 V): .op stays there at ss_cold, ff_cold and xf_hi_cold_hv at 1.62 V
   (vcm 0.517..0.521 V), and the start-up has released (su2 0.003..0.017 V), so nothing
   pulls it out. Cause: there the PNPs barely conduct, va = vb = I R1 on both sides, the
   error amp sees no difference and holds any gb; m_s3 (nfet 1/1) conducts at vcm = 0.5 V
   against the weak m_sp2 at cold, so the start-up's threshold is not above that state, as
   note 5 had assumed. m_s3 at 0.42/2 or 0.42/4 did not remove it (ff_cold still there; at
   xf_hi_cold_hv su2 sat at 0.47 V with gb held). Fix: the error amp is made unbalanced on
   purpose, m_ea 50/4 nf=5 against m_eb 40/4 nf=4, so it balances only at vb - va = n Vt
   ln 1.25 (5.7..8.5 mV over the corners, PTAT like the ln 8 term it adds to); at va = vb it
   pulls gb down and the current rises until the PNPs conduct. R0 53 -> 60 um (54 -> 61
   kOhm) takes back the added PTAT share and R2 444 -> 437 um re-centres vcm. Bias alone,
   .op from three starting points (that state, all nodes at 0 V, none) at the eight
   corners and both supplies: one solution each, vcm 0.996..1.004 V (was 0.992..0.999 V at
   the normal state), 39.2 uA at tt, 1.62 V, as before. In the IP after the trim search
   (tune testbench, eight corners, both supplies, signoff run, extracted core): vcm
   1.004..1.011 V, out_cm 0.971..0.981 V; margins (make review, --schematic) reads the
   right state at ss_cold again (least margin 226 mV). cm_start_fast is still missed,
   75..919 mV (function testbench, signoff run).

## emmtone_cmfb

Sizes and their reasons (the sheet, scripts/gen_cmfb_sch.py, carries short labels; the
figures are today's sizes unless a note says otherwise). One CMFB a node pair: x_cmfb_bp
on bp (the loads of gm_in, gm_q, gm1), x_cmfb_lp on lp (gm2's loads). sns = (outp +
outn)/2 is compared with vcm (1.0 V, gate only) and the error drives cmc, the gates of the
PMOS loads of every OTA on the node: CM up -> cmc up -> less load current. Supply
1.62..1.98 V; 14.4 uA at tt (4.5 uA pair + 9.8 uA follower), <= 14.8 uA at every corner.

- r_p1..4, r_n1..4: res_high_po_0p35, 4 x L = 1000 um a side = 3.98 MOhm (0.996 MOhm a
  segment), 10 x the ~400 kOhm node resistance (the plan's figure; this loading is part of
  Q). The PDK's end caps: 17 fF a segment end, 138 fF a side in all.
- c_bp, c_bn: MIM 7 x 7 um (98 fF of area capacitance), sns to outp/outn, bottom plate on
  the output. They set the sense network's zero, R Cb = 0.39 us (408 kHz), and with it the
  tail of the common mode after power-up (note 4). At 17 x 17 (0.58 pF, 4.3 x the chain's
  distributed capacitance, as the plan asks: the sense network flat from about 70 kHz) the
  tail was 2.3 us; 6 x 6 (R Cb 0.29 us) until the tail bypass (note 5). Cb is about 0.7 of
  the chain's end capacitance, so the chains add their own phase near the crossover; the
  loop keeps PM 70.4..80.3 deg at code 0 (cmfb testbench) and 56.0..77.1 deg at each
  corner's searched code (cmfb_code testbench; both loops, 8 corners, signoff run, extracted
  core, kit end caps included).
- c_s: MIM 28 x 28 um (1.57 pF), sns to vcm: the lag network with the 2 MOhm source of the
  two chains in parallel, pole R/2 (Cs + 2 Cb) = 3.5 us (45 kHz). Above the zero sns sees
  k = 2 Cb / (2 Cb + Cs) = 0.11 of the output CM; k sets the loop's crossover, 1.00..2.81
  MHz at code 0 and 0.71..1.40 MHz at the searched codes (cmfb and cmfb_code testbenches, 8
  corners, both loops, signoff run, extracted core), under the inner loop (y, cmc), at
  full DC gain and without degeneration (offset). c_s and c_bp/c_bn were cut together from
  80 x 80 and 17 x 17 (same k, same crossover) to cut both time constants 8.2 x (note 4).
  To vcm, not vss: everything starts at 0 V, so the charge on sns gives sns - vcm =
  k (CM - vcm) from power-up on (note 2). A smaller k (6.3 pF with 0.58 pF bypasses)
  lifted the crossover into the follower's and the node's poles (note 1).
- m_kp1/2, m_kn1/2: lvt 1/0.5 diodes, anti-parallel across each chain, off in use (Vth
  0.6..0.75 V with Vsb ~1 V; they moved the CM error by 11 uV at ff_hot, schematic, 80 x 80
  sizes). At power-up, when an output runs more than a Vth from sns, they move sns at once
  instead of through 2 MOhm; while bp is held low during the supply ramp they also pull
  sns_bp down (note 4).
- m_s, m_r: lvt 4/1, 2.1..2.6 uA each, weak inversion (gm/Id ~20): high gm for a small CM
  offset; Vgs ~0.6 V keeps tl >= 0.36 V at ss_cold. m_s drains to vdd (its higher Vds
  takes ~0.3 uA more, absorbed in m_dc's L). Drawn ABBA, two halves each.
- m_t: 4/2, mirror of the nb diode (8/2 at 10 uA): 5 uA tail; Vds >= 0.36 V.
- m_dc: 8/3.6 pfet, replica of the 80/2 loads at their Vgs, gate on cmc: carries m_r's
  2.5 uA, so y settles where the loads carry what the node needs; L centres the CM at tt
  (0.981 V when sized, schematic; 1.014 V with L = 4.85; today 0.967 V on bp, startup
  op, tt, extracted core). Two fingers.
- m_f: 4/0.5 follower y -> cmc (y = cmc + ~0.75 V): drives the ~1.3 pF of load gates at
  1/(gm + gmb) ~5 kOhm (pole ~23 MHz) and lifts the pair's drain above its source (cmc
  sits at vdd - 1.1..1.4 V, too low for the pair's drain).
- m_fb: 8/2, mirror of the 8/2 nb diode, 10 uA for m_f; Vdsat ~0.2 V, so cmc may fall to
  ~0.25 V where the loads need the most |Vgs| (design review C1).
- c_y: MIM 11 x 11 um (0.25 pF), y to vdd: damps the inner loop (y -> m_f -> cmc -> m_dc
  -> y), PM >= 63 deg; to vdd so that cmc follows vdd.

1. **Phase margin 41 deg on bp at ff_hot, code 0** (cmfb testbench, schematic) with a
   6.3 pF sense-node capacitor (56 x 56 um). Cause: the node's capacitance is
   smallest at code 0 and ff, which lifts the loop's crossover into the follower's
   and the output node's poles. Fix: c_s 80 x 80 um (12.8 pF): the sense node then
   sees k = 2 Cb / (2 Cb + Cs) = 0.084 of the output CM above 70 kHz; PM 60.1..70.4
   deg over both loops and all corners (cmfb testbench, schematic). (Today 28 x 28 with
   6 x 6 bypasses, the same k: note 4.)
2. **Common mode latched high after power-up at ss** (function testbench, ss_cold and
   ss_hot: select_db 1.87 and 2.53 dB; bp and lp held at 1.53 V, cmc at 0.20 V;
   sense node at 0.87 V). Cause: c_s ran from the sense node to vss, so after
   power-up the sense node had to charge through 2 MOhm (27 us) or through the
   power-up clamps, whose lvt Vth with 0.9 V of body bias at ss_cold is 0.66 V: the
   outputs, at most 1.53 V under a 1.62 V supply, could not lift it to vcm, and the
   error amplifier sat at its rail. Fix: c_s from the sense node to vcm. Everything
   starts at 0 V, so the charge on the sense node gives sns - vcm = k (CM - vcm)
   from the outset, and the loop no longer waits on the chains (a shorter tail
   remains: note 3). function: 19.39..20.09 dB
   at all corners; cmfb PM unchanged within 2 deg.
3. **A slow common-mode tail after power-up** (closed by note 4). function, tt: bp CM
   1.13 V at 1.5 us, 1.07 V at 3 us, 1.024 V at 5.5 us, monotonic, time constant about
   2.2 us (cm_v 1.044 V, cm_settle_pct 2.6 over 3..6 us); cm_v 1.014..1.079 V over the
   corners, worst ss_hot (function testbench, signoff run, schematic). No ringing.
   Cause: while the supply ramps, the sense chains carry current from the outputs
   into the sense node before the loop acts; that charge sits on the bypass
   capacitors (2 Cb = 1.2 pF) and leaves through R/2 = 2 MOhm, the time constant
   that F2's own R and Cb set. Removing the power-up clamps changed nothing (tt:
   cm_v 1.042 V), so they are not the cause. The selection row is met from 4 us on.
4. **Both common modes after power-up (design review H2, H7): bp settled 7.2 us after
   vdd reached 1.62 V on the 100 us ramp at ss_cold, and crept for microseconds on the
   1 us ramp.** Measured now by cm_err_mv (startup and function testbenches: the larger of
   bp's and lp's |CM - CM_op| 2 us after vdd passes 1.62 V; rows cm_start_ramp and
   cm_start_fast, <= 20 mV).
   Read from the nodes (startup deck, ss_cold, extracted core, 17 x 17 and 80 x 80
   MIMs put back into the extracted netlist; plain ngspice, probe of outp, outn, lpp,
   lpn, both sense nodes, vcm, nb, cmc_bp, cmc_lp): the bias starts at 57.7 us (vdd
   0.93 V). bp stays at 0 V until 78.2 us (vdd 1.27 V) although cmc_bp = 0 (its loads
   fully on): gm2's inputs are on bp, so gm2 is off, lp runs to vdd, and gm1 (inputs on
   lp, full current) with gm_in (inputs at the source's 1.0 V) holds bp low, a
   common-mode latch between the two nodes through the OTAs' input pairs that the loads
   break only at vdd 1.27 V. Meanwhile c_s lifts sns_bp with vcm (0.56 V at 65 us) and
   the clamps m_kp2/m_kn2 discharge it into the low outputs (0.43 V at 77 us). When bp
   jumps to 1.26 V (79 us), sns_bp is 0.57 V, 0.69 V under it: the error amplifier reads
   a CM far too low, and sns_bp comes back only through the chains, R/2 (Cs + 2 Cb) =
   28 us (0.62 V at 80 us, 0.82 at 90, 0.97 at 100). Until then bp rides 0.04..0.16 V
   under vdd (1.26..1.46 V), and it is within 20 mV of its final value at 107.2 us,
   7.2 us after t0, as H7 read. lp's sense node follows lp through its own clamps and
   c_s (0.97 V from 82 us): its loop starts regulated. So the 100 us ramp's fault is the
   sense node's start plus the chains' open-loop recovery, and the 1 us ramp's tail
   (note 3) is the same charge leaving with R Cb = 2.3 us once the loop holds. The latch
   is part of the start (it lets the clamps pull sns_bp down) but ends 22 us before
   vdd reaches 1.62 V at ss_cold.
   Fix: c_s 80 x 80 -> 28 x 28 um and c_bp, c_bn 17 x 17 -> 6 x 6 um, the same k = 0.084
   (so the same crossover), both time constants 8.2 x shorter: R/2 (Cs + 2 Cb) 28 ->
   3.4 us, R Cb 2.3 -> 0.29 us. The latch and the clamps are kept: with the shorter
   recovery the latch costs nothing on the 100 us ramp, and removing it would mean
   changing the OTAs' input ranges or adding a start-up aid outside this block. Same
   probe at today's sizes: sns_bp falls further while bp is held (0.06 V at 75 us, a
   smaller c_s), but at bp's release it is back at 0.66 V within 1 us, 0.93 V at 82 us,
   and bp is within 20 mV of its final 0.970 V from 83.4 us, 16.6 us before t0.
   Figures (extracted core, signoff sim, one corner a run): cm_err_mv, startup (100 us
   ramp) / function (1 us ramp): tt 1.38 / 4.54, ss_hot 0.00 / 6.43, ss_cold 0.00 /
   12.39, ff_hot 4.12 / 0.49, ff_cold 3.34 / 0.76, xs_lo_hot_lv 0.00 / 0.15,
   xf_hi_cold_hv 3.14 / 12.16, xf_hi_hot_lv 0.01 / 7.09 mV (limit 20). On the 100 us
   ramp both common modes are within 20 mV 10..27 us before t0; what is left at 1.8 and
   1.98 V is the ramp still rising after t0 (the CM follows vdd by a few mV). On the 1 us
   ramp the worst is lp at ss_cold and xf_hi_cold_hv: the common modes overshoot to
   1.47 V at 1.4 us while the loop slews cmc, undershoot by 31 mV at 2.6 us and are
   12 mV low at 3.0..3.2 us, recovering with about 0.4 us (function, ss_cold). select_db
   19.68..20.74 dB. cmfb PM 68.2..77.0 deg, UGF 1.16..3.87 MHz (both loops, 8 corners).
   The cost: 0.5 pF a side less untrimmed capacitance on each node, so the trim search
   picks codes 4 higher than before (tt 13 -> 17, ss 6 -> 10, ff 22 -> 26, xs_lo_hot_lv
   26 -> 30, xf 5 -> 9 of 0..31; tune and function testbenches): the range is no longer
   centred, and xs_lo_hot_lv's mismatch samples reach code 30 (28..30, tune testbench). The
   rows hold (tune, 1.62 / 1.98 V, before -> after: Q tt 4.94 / 5.04 -> 4.91 / 5.02,
   ss_cold 5.07 / 5.14 -> 5.03 / 5.11, xs_lo_hot_lv 4.53 / 4.83 -> 4.51 / 4.82,
   xf_hi_cold_hv 5.13 / 5.18 -> 5.09 / 5.15; with the H6 and H8 bias merged, ss_hot 4.82 / 4.95, signoff run; fc 9.80..10.28 MHz, gain
   -0.77..+0.34 dB at those four; IM3 -62.5..-43.6 dBc over the eight corners, worst xf_hi_cold_hv, signoff run with the H6 and H8 bias; gm_q not re-centred); re-centring the capbank's C0 (+0.5 pF a side) is the
   capacitor bank's change, left open (signoff/pending).
5. **The CM loops' margin at the searched code fell under 45 deg with the tail bypass
   (design review M1).** cmfb_code, the cmfb testbench at each corner's searched code (a
   row from M1 on), gave 46.4 deg before the bypass and 44.4 deg with the nfet 20/0.5 one at
   ff_cold (lp loop, code 26; signoff run, extracted core): the zero R Cb (555 kHz at 6 x 6)
   sat close under the lp loop's crossover there (0.85 MHz), and the bypass's gates coupled
   the output CM into nb (emmtone_ota 6e). Scratch edits of that extraction, ff_cold, code
   26, lp loop: c_y 13 x 13 43.6 deg, 9 x 9 45.1; c_s 30 x 30 42.5 (a lower crossover, nearer
   the lag network's dip), 26 x 26 46.7; c_bp, c_bn 7 x 7 54.6 deg. Fix: c_bp, c_bn 7 x 7,
   with the lvt 4/0.5 bypass: cmfb_code 56.0..77.1 deg, cmfb 70.4..80.3 deg (signoff run).
   The same edit with the 20/0.5 bypass lowered function's cm_err_mv at every corner (917.6
   -> 915.8 mV at xf_hi_cold_hv, 193.6 -> 156.1 mV at tt) and left startup's within 0.03 mV.

## Filter core

1. **Q and peak gain low with the first damping and input OTAs.** With the
   integrators' gain in place at 33..35 dB (pole testbench), their finite gain adds a
   loss to the damping, so Q came out low and the peak gain under 0 dB with gm_in
   and gm_q at 5 and 6 resistor units of degeneration. Fix: gm_in 4 units and gm_q
   7 units (emmtone_ota_in, emmtone_ota_q, 1/5 of the integrator's current): Q
   4.51..5.15 and gain -0.41..+0.58 dB at all corners and both supplies (tune testbench,
   schematic).
2. **Trim codes off centre.** The CMFB bypass and sense capacitors (untrimmed, on
   both nodes) lowered fc at every code and moved every corner's code towards the
   low end of the range. Fix: the capbank's C0 and unit
   rescaled (scripts/gen_capbank_sch.py): codes 2 (ss), 6 (tt), 13 (ff); at 27 C
   code 0 gives 11.43 MHz at ss and code 15 gives 9.30 MHz at ff (tune_code, make
   review), so the search reaches 10 MHz at both ends with room to spare.

## Benches and measurements (continued)

4. **Pole fit ill-conditioned.** A joint fit of A (1 + s/z)/((1 + s/wd)(1 + s/p))
   to the integrator in place returned p and z trading against each other where
   they lie close (both near 4 GHz). Fix: p is the lag pole of the OTA's own
   transconductance with its outputs held (a copy at the same bias in the pole
   bench, fit_lag_pole), and the in-place fit takes p as given and returns A, wd
   and z; tests cover both fits with known responses.
5. **A dead bias read as a crash, not a failure.** The start-up measurement first
   refused to give a figure when the reference stayed below half its design
   current (design review F3); signoff counts such an error as no catch of the
   planted fault bias_no_startup. Fix: a bias that never starts reads the time from
   1.62 V to the end of the run (10..28 us by corner), a lower bound that fails the
   2 us row; tests cover it at 0, 1e-9 and 4.9e-6 A.
6. **Trim pins above the supply.** The testbenches set the held code's high pins at
   1.8 V even at 1.62 V corners. Fix: the pins are decoded in the testbench from one
   code source at the corner's supply (ip_frame.inc, trim_search.inc).
7. **Trim search edges out of range.** With 32 codes the fastest corners put code 0's
   upper -3 dB edge above 25 MHz and the search's meas failed. Fix: the search and the
   bandpass AC span 3..40 MHz.
8. **Trim search edges out of range again, on the schematic.** With the CMFB's MIMs cut
   (emmtone_cmfb 4) each node carries 0.5 pF a side less, and on the schematic netlist
   (no wiring capacitance) code 0's upper edge at xs_lo_hot_lv passed 40 MHz: the margins
   record's search failed there (make review). Fix: the search and the trim table sweep
   3..60 MHz; code 0's upper edge there is 40.6 MHz (margins, make review, --schematic).

9. **The trim search was a quarter of CI's CPU time** (design review L4). The exhaustive
   search ran 32 AC sweeps in every testbench that searches, about 35 s of each run.
   Fix: trim_search.inc bisects on the monotonic fall of fc with the code: five sweeps
   leave two neighbouring codes around 10.08 MHz, one more measures an end not yet
   swept (never needed in the runs below), and the nearer is kept, the lower on a tie
   as the exhaustive search's strict comparison did. Checked once before switching, in
   one scratch deck that ran both searches on the same run (the exhaustive one as it
   was, then the bisection), extracted core: the eight corners (tt 17, ss_hot 10,
   ss_cold 10, ff_hot 27, ff_cold 27, xs_lo_hot_lv 28, xf_hi_cold_hv 9, xf_hi_hot_lv 9)
   and the 16 fixed-seed tt samples (codes 16 and 17) chose the same code at the same
   centre frequency in all 24 runs, each after 5 sweeps. The tune testbench at tt (both
   supplies, `signoff sim ... tune --corner tt --samples 0`) took 76 core-seconds before
   and 28 after.

10. **The calibration testbenches read vdd from the search's plot.** osc.sp, osc_start.sp and
    cal_exit.sp took the supply for cal's and kick's high level with `$&v(vdd)` after the trim
    search, whose last plot is const (or an AC plot, where v(vdd) is zero): ngspice refused the
    vector or the level came out 0. Fix: an `op` first, then the level read from it.
11. **The in-place fits did not see the calibration's cells.** The pole frame's second core
    carried no negm or comparator, whose capacitance (about 0.3 pF a side on bp with m_c, a few fF
    on lp) the whole IP has: the model's fc came out 0.48 % over the transistors' at tt with the
    first cut of negm, more with the second. Fix: benches/pole_cal_cells.inc puts both cells, off,
    on the second core (pole, pole_code, the model testbench); core_pole (the core alone) has none.

## Layout (emmtone_core and its blocks, layout/)

Core floorplan (layout/emmtone_core.tcl; x to the right, y up, um, the caparray's corner
at the origin): emmtone_caparray turned a quarter clockwise at the left, its c1p..c2n
straps facing right and its trim, vdd and vss pins the top edge; the left channel with
the node bundle vss lpp lpn vss outp outn vss in met3 at full height, then inp and inn up
from gm_in; the OTA column gm2, gm1, gm_q, gm_in (top); the right channel cmg, nb, cmc,
vcm in met3, with vss and vdd over the big OTAs; the two CMFBs stacked on their vss
edges, bias pins facing the channel, x_cmfb_lp below (turned 180) and x_cmfb_bp above
(mirrored), so each one's outp/outn tabs face a met4 channel along the bottom (lp) or top
(bp) edge. Ports: outp outn inp inn trim0..4 vdd vss nb vcm cmg_bp cmc_bp on the top
edge, lpp lpn cmg_lp cmc_lp on the bottom edge; cal (the calibration switch on gm_in's
tails, emmtone_cal_switch beside gm_in) on the top edge, the last port.

Each failure met while drawing, with its cause and fix; the checks are sign-off's DRC
(the PDK's KLayout deck, Magic's full rules) and LVS, `signoff run ... --only drc,lvs`.

1. **Poly resistors extracted as res_generic_po, LVS failed** (OTA and CMFB alike).
   Cause: after a `drc style drc(full)` or `drc check`, Magic 8.3.629 writes the GDS
   without the RPM layer (86/20). Fix: every script writes its GDS before any DRC; the
   core's script runs none.
2. **Via1 spacing under 0.06 um in the OTA.** A pair source and a tail drain on the same
   net put two vias 0.03 um apart on one track. Fix: a via within 0.5 um of another on
   the same track merges with it.
3. **A via 0.255 um wide and an open src_n**, only with a changed size set: a via centred
   off the 5 nm grid had each edge rounded on its own. Fix: centres snap to the grid first.
4. **With the 30/1 pair in 6 fingers, a pair source (src_n) and a tail drain (src_p)
   crossed the src band at the same x** (the OTA's own check stopped the draw). Fix: the
   tail row moves off the axis by the least 0.1 um step that clears every such pair,
   predicted before either row is drawn.
5. **CMFB: rpm.1a and rpm.2 errors (18 each) between the snaked resistors**, each snake
   with its own implant outline and notches between neighbours. Fix: the snakes are
   flattened into the cell, under one implant.
6. **CMFB: the sense caps' coupling was lopsided** (nb and cmc under c_bn put 1.5 and
   1.9 fF on outn, none on outp). Fix: they leave above c_bn (0.5 fF each).
7. **Capacitor tile: li.5, 8 errors a tile** (the tap strip's li 0.05 um past its
   contacts, 0.08 needed). Fix: 0.1 um past them.
8. **Capacitor array pitch**: the MIM generator always draws its bottom plate's via3
   strip with met3 1.66 um past the cap, and other met3 must stay 1.34 um off a cap
   (capm.11): caps 3.1 um apart in x, 1.6 in y.
9. **Core: gm_in's inputs open** (LVS: port inp lacks a gate): a via2 missing where the
   stubs meet their met3 tracks. **met3.6 minimum area** at the array's vdd via stack:
   a 0.6 um square of met3 there.
10. **Core: outp and outn 3.8 % apart in wiring capacitance** (69.8 against 72.5 fF): the
    track beside the CMFB extracts more. Fix: that track is outp's in the bp pair, and a
    vss shield between the bp and lp pairs cut their coupling from 24.5 fF to 6.5 fF:
    1.9 % between outp and outn, 0.7 % between lpp and lpn.
11. **Dummies in LVS.** The array's 58 dummy tiles have every terminal on vss; sign-off
    drops such shorted devices before netgen, and the match passes. netgen alone, with the
    kit's set-up, does not drop them (it merges them into one extra MIM and one extra
    switch): an LVS outside sign-off must ignore them.
12. **The pole testbench read a lead in gm2 and a lag in gm1 (ss_hot: no lag pole in gm2,
    the run gave no figure).** Cause: in the array's first column order (ABCD DCBA,
    A c1p, B c2p, C c1n, D c2n) each column's bottom-plate strip faces the next
    column's top plate, and an off unit's bottom plate follows its node, so the bp and lp
    nodes coupled through the bottom plates: a reciprocal admittance that adds to gm2's
    measured transconductance and takes from gm1's (crossed). Removing the extraction's
    bottom-plate coupling capacitors made the two equal (ngspice on the extracted netlist,
    ss_hot: phase at 10 MHz -0.24 and +0.03 deg, then -0.10 and -0.11 deg). In the loop it
    is second order (gm1 gm2 - Yc^2), but it made the per-integrator fit meaningless. Fix:
    columns A BB CC DD A mirrored, in which those couplings cancel in the differential
    mode: p 2294..9314 MHz, gm1 and gm2 within 14 % of each other at each corner (pole
    bench, signoff run, extracted core).
13. **The tail bypass put 5.4 fF of wiring on each src node** (m_by 20/0.5 as two 10 um
    fingers S D S at the tail row's ends: src 21.0 -> 26.4 fF extracted; its drain tracks
    crossed the tails' src drain stripes). With the bypass lvt 4/0.5, fix: D S D with the
    source the middle stripe, each device outside its own src vertical at the top of the
    tail row's height, the source one met1 jumper to the vertical beside it, the drains up
    beside the ring to the pair's output tracks (no src track crossed), the
    gate's tab down beside the ring to the tail gate bar. Extracted (signoff extract, the
    same build with and without the bypass): src 21.15..21.48 fF against 21.04..21.27,
    outputs +4.1..4.8 fF, nb +10.6 fF (7.3 of it to vss); emmtone_ota 38.245 x 50.05 um.

## Real-number model (model/emmtone_filter.sv, model/model_bench.py)

1. **Half-step delays in the loop: Q 0.06 % high with ideal integrators.** The first
   discretisation advanced each pole by its exponential with the input held over the
   step, and the order of the updates left the loop one step late (the lag's half-step
   advance cancels only while p T is small; at an ideal lag it does not). Ideal
   integrators at wn = 2 pi 10 MHz, Q = 5, step 2 ps: response 6.3e-4 off the closed
   form, Q 5.003. Fix: each pole is advanced exactly for an input linear over the step
   (first-order hold) and node 1 reads V1 and V2 extrapolated from the last two steps:
   4.3e-7 off the closed form at a 5 ps step (tests/test_model.py).
2. **Model Q 2.2 % high, fc 0.64 % low at tt** with A and wd fitted below 1 MHz (the pole
   bench's fit). The in-place responses sat 2.2..2.9 mrad and 0.55..0.66 % off that fit at
   10 MHz (ngspice, model testbench's frame, tt, extracted core): the CMFB's sense resistors
   (1000 um res_high_po lines, their capacitance spread along them) take more real
   current in the band than at DC, so the node's loss at 10 MHz is not its DC loss.
   Fix: the model's A, wd and z are fitted over 2..50 MHz with p from the transconductance
   (emmtone_meas.fit_integrator_band): fc 0.09 %, Q 0.46 % at tt; 0.06..0.17 % and
   0.29..0.46 % over the eight corners (model testbench, signoff sim, extracted core).
3. **DC sweeps of the transconductors took 2.5 min a corner**: every point of `dc` on the
   deck with two cores went through gmin stepping (and 67 dynamic gmin failures on a
   sweep from -0.4 V). Fix: slow ramps in one transient (0.5 V in 2 us a transconductor,
   both nodes held), 45 s; the ramp's constant capacitive current goes into the fit's
   even terms.
4. **Records at high Q read short**: the pulse response at twice the Routh-Hurwitz bound
   (Q about 10) had not died away in 3 us, and the DTFT of the cut record was 0.5 % off.
   Fix: the response is refused unless its last 5 % is under 1e-6 of its peak, and the
   records retry at 20 us.
5. The input OTA's curve does not compress within 0.2 V at some corners (its fitted cubic
   term has the sign of an expansion; tt, ss_hot, ff_hot): the model's tanh cannot
   expand, so vlin is ideal there (linear), and the model testbench says so.
6. **routh.margin read an unstable loop as stable however low its poles go** (design
   review H1): the fitted tt set with p2 x 0.02 (88.4 MHz) printed inf in the records,
   yet with both poles scaled by 0.4 numpy.roots put a root at +0.30 MHz, and the loop
   stays unstable down to p1 = 0.4 MHz. Cause: the bound was one bisection over
   1e-3..1e6 sqrt(wu1 wu2), and this loop is stable again near the bracket's floor, so it
   read "stable at the lowest p". Fix: a scan down from today's poles (50 points a decade,
   both poles scaled), bisected between the last stable and first unstable point; an
   undecided point is an error. That set's margin is 1.85 (routh.py on the params.txt of
   doc/model-records.md: model testbench, tt, extracted core; tests/test_routh.py).

## Noise (stretch row)

1. **One attempt at the kT/C budget: not taken.** The noise row's 373 uV at ss_hot is
   1.24 times its 300 uV. At a fixed fc and Q the output noise power goes as kT/C times
   the OTAs' excess-noise factor, so C and every gm 1.55 times larger (current 1.55 times,
   under 600 uA) should meet it. Noise contributions at ss_hot (ngspice .noise, extracted
   core, each device's share): the 16 tail fingers of gm1 and gm2 (split tails, whose
   noise is differential) 44 %, the PMOS loads next. Trial on a copy, schematic: every OTA
   (gm_in, gm_q, gm1, gm2) and both banks at m = 2 (twice C and gm; trim codes 3 and 7
   at ss_hot and tt against 10 and 17). Result (noise and startup testbenches, signoff sim
   --schematic): 430 uV at ss_hot and 377 uV at tt, against 375 and 323 uV unchanged;
   idd 582 uA at tt. The noise rose where it should have fallen by 1/sqrt(2); the cause
   was not found in this pass (the bias line nb, which every tail mirrors and which m = 2
   does not scale, is the first suspect). The row stays missed and printed
   (signoff/pending).

## Datasheet (scripts/datasheet.py, benches/bp_curve.sp, benches/trim_table.sp)

1. **A table built in ngspice's const plot came out as one row.** The first trim-table
   deck filled `vector(32)` vectors with `setplot const` current, and wrdata wrote a
   single line (a scratch deck in plain ngspice 45, no kit). Fix: the table lives in a
   plot of its own (`setplot new`), each AC's figures carried over in variables before
   the switch back; every code's row is then written, the code as the scale.
2. **The bandpass plot came out at 92 kB**, over the 80 kB a plot may take: matplotlib's
   antialiased lines in RGBA. Fix: the script quantises each plot to a 128-colour
   palette before saving (22 kB; the curves' colours stay apart), and fails on a plot
   over 80 kB.

## Planted faults

Patches that signoff's faults check applies to a copy of the project (tests/faults/, the
[[fault]] entries of signoff/emmtone.toml and signoff/emmtone_core.toml); none is in the
product.

1. **deg_narrow: the integrators' degeneration drawn at the narrow width.** The patch
   makes emmtone_ota's r_deg a res_high_po_0p35 in place of the res_high_po_0p69, at the
   same 7.4 um, in the schematic and in the layout script alike: the PDK's Magic
   generator takes the same parameters for both widths, and the narrow unit (0.35 x
   11.56 um) lies inside the wide one's place. On the patched copy the core extracts
   with x_gm1's and x_gm2's r_deg as res_high_po_0p35 l=7.4 between src_p and src_n, its
   LVS matches (`signoff run signoff/emmtone_core.toml --only lvs`), and Magic's full
   DRC finds nothing in the patched emmtone_ota cell. Rs goes from 4.0 to 8.8 kOhm (the
   kit's models), gm Rs/2 from about 1 to about 2.2. Pole testbench, tt, extracted core,
   unpatched against patched: transconductance 142.8 against 89.1 uS in each
   integrator (0.62 of it kept); trim code 13 against 0, the end of the range; A 14.65
   against 10.38 dB (gm1, with gm_q on bp) and 36.16 against 34.84 dB (gm2); gm/C 9.556
   against 9.187 MHz (gm1) and 10.162 against 10.151 MHz (gm2); lead z 4128 against
   2652 MHz and 3812 against 2340 MHz. The lag pole (3913 and 4419 MHz unpatched) is
   gone: the first-order fit of the transconductance leads (1/p = -14.1 and -16.4 ps),
   so the pole fit refuses and the testbench gives no figure. The degeneration's own lead,
   Rs Cs (gm Rs/2)/(1 + gm Rs/2) with Cs at the sources, about triples with 2.2 times
   Rs: that accounts for the 55 ps swing if the unpatched lead is about 27 ps (Cs
   about 14 fF at 4 kOhm), a figure not extracted on its own. A, gm/C and z above come
   from emmtone_meas.fit_integrator on the testbench's output with p taken as infinite. A
   post that exits 1 is no catch for signoff, so the pole row is not the fault's
   target. Tune testbench (tt, ss_hot, ff_cold, both supplies), unpatched against patched: Q 4.94/5.04 against 3.03/3.09 at tt (code 13 against 0),
   5.04/5.12 against 3.08/3.12 at ff_cold (code 22 against 4); at ss_hot 4.82/4.95
   unpatched, no value patched (the trim search's lower edge falls below the 3 MHz
   start of its sweep at the upper codes and the measure finds nothing, which signoff
   reads as no value: a fail); tt mismatch Q 4.94..5.06 against 3.00..3.12. The q row,
   as the faults check runs it (`signoff run signoff/emmtone.toml --only =spec
   --items=q` on the patched copy), fails at every corner: Q 2.81..3.12 at tt, ff_cold,
   ff_hot and xs_lo_hot_lv, and no value at ss_hot, ss_cold, xf_hi_cold_hv and
   xf_hi_hot_lv (their logs give fc 7.29..8.21 MHz and Q 2.99..3.17 at code 0).
   `signoff run signoff/emmtone.toml --only spec,faults -j 2`: faults 3 of 3 caught,
   deg_narrow by spec:q, the other two as before (function_tt 12.1 dB, startup 28.1 us).
2. **bias_no_startup's patch stopped applying.** After the bias sheet was regenerated with
   the H6 and H8 sizes (scripts/gen_bias_sch.py), m_s2 and its pin labels moved from line
   251 to 257 and the labels were renumbered (l159..l162), so `git apply --check` refused
   the patch and the faults check could not plant the fault. Cause: a patch against a
   generated sheet holds the generator's line numbers and label names. Fix: the patch
   made again against today's sheet (the same five lines deleted: m_s2 and its four pin
   labels); every patch in tests/faults/ is checked with `git apply --check` after any
   change to a sheet or layout script that it touches (deg_narrow's context line took the
   OTA layout script's capitalised section marker the same way).

## Calibration switch (gm_in's tails, emmtone_ota_in and emmtone_core)

In calibration (pin `cal` = 1, 1.8 V CMOS; the last port of emmtone_ota_in and of
emmtone_core) gm_in's two tails are off, so no input tone reaches bp; with cal = 0 they are
on nb as before. The tails' gates are an inner net, nb_sw: m_cal_pass (nfet_01v8 1/0.5)
from nb to nb_sw, gated by calb; m_cal_off (0.42/0.5) from nb_sw to vss, gated by cal; a
local inverter m_cal_invp / m_cal_invn (0.42/0.5) makes calb. The gate node carries no DC
current, so the pass only has to settle nb_sw against the tails' gates. Its source sits at
nb (0.64..0.75 V over the corners), whose body effect lifts its Vt: alone, with 10 uA into
the 8/2 diode on nb, it is 61 kOhm at ss, -40 C, 1.62 V; 0.42/0.5 would be 188 kOhm and
the minimum 0.42/0.15 1.3 MOhm (narrow and short channel). Drawn as the block
emmtone_cal_switch beside gm_in (doc/layout.md): no area added, 57,408 um^2.

Checked on the extracted core (`signoff extract`, then a scratch deck with the kit's
models: core biased as in core_pole, 10 uA into the 8/2 nb diode, vcm 1.0 V, code 14,
inputs at 1.0 V behind 1 kOhm, 0.2 pF a side; cal stepped 0 -> 1 -> 0; the same deck on
the core extracted before the switch):

| corner | tail a side, cal 0 (before) | tail a side, cal 1 | nb_sw to 1 mV after cal falls | inp -> bp at 10 MHz, cal 0 / cal 1 |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 9.6695 uA (9.6695) | 0.51 pA | 90 ns | -1.71 / -54.1 dB |
| ss, -40 C, 1.62 V | 9.4593 uA (9.4593) | 0.0007 pA | 101 ns | -4.73 / -57.6 dB |
| ff, 85 C, 1.98 V | 9.8392 uA (9.8392) | 22.8 pA | 96 ns | -0.004 / -50.8 dB |

Supply current with cal = 0 is that of the core before the switch (298.18 uA at tt); the
switch's devices leak 5 pA (m_cal_off, from nb in normal mode) and 9 pA (the inverter) at
ff, 85 C, 1.98 V. In calibration the core draws 19 uA less (gm_in's tails). core_pole
(`signoff run signoff/emmtone_core.toml`): 4126.7 / 3927.8 MHz at tt, 5119.8 / 4761.2 at
ss_hot, 3713.6 / 3582.4 at ff_cold, within 0.02 MHz of the core before the switch.

1. **damping_uncrossed.patch stopped applying.** `git apply --check` refused it (`patch
   -p1` took it only with fuzz 2). Cause: its netlist hunk's context holds the core's
   second port line and x_gm_in's line, both of which gained cal. Fix: the patch made
   again against the new files, the same slip (x_gm_q's outputs straight in the layout
   script and the netlist) and the same header; the four patches in tests/faults/ pass
   `git apply --check` and `patch -p1 --dry-run`.

## emmtone_negm (calibration's negative transconductance and start kick)

First cut, schematic only (xschem/emmtone_negm.sch; ports vdd vss outp outn nb cal kick). Runs:
scratch benches outside the project's benches: the whole IP (emmtone_bias and emmtone_core
schematics, gm_in's two tail gates tied to vss in a copy of the core's netlist, the cell's xschem
netlist on outp/outn) in the ip_frame surroundings, the kit's corner models as `signoff sim` writes
them, codes fixed near each corner's (tt 17, ss 10, ff 27, xs_lo_hot_lv 28, xf_* 9), cal = 1 from 0,
kick 102.4 ns from 50 ns through 1 kOhm, 8 us at a 1 ns step limit; fc from the AC of the normal
core with the cell present and cal = 0 (sqrt(f1 f2)). The schematic core sits at 11.0..11.8 MHz at
those codes (the codes are the extracted core's).

| corner | loss (uS) | -G0 (uS) | amplitude (mV pk diff) | tau (us) | f_osc against fc | cal on against off, AC | cell's C (% of C1) | cell in cal (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27.9 | 41.8 | 139 | 0.36 | -1.13 % | -0.34 % | 0.56 | 8.8 |
| ss_hot | 25.1 | 31.6 | 110 | 0.61 | -0.66 % | -0.26 % | 0.66 | 7.5 |
| ss_cold | 24.3 | 38.1 | 127 | 0.30 | -2.17 % | -0.39 % | 0.65 | 6.7 |
| ff_hot | 32.5 | 48.3 | 159 | 0.35 | -0.75 % | -0.31 % | 0.49 | 11.7 |
| ff_cold | 32.0 | 56.1 | 154 | 0.24 | -2.05 % | -0.37 % | 0.48 | 10.2 |
| xs_lo_hot_lv | 34.9 | 46.0 | 125 | 0.52 | -0.58 % | -0.30 % | 0.47 | 11.0 |
| xf_hi_cold_hv | 23.3 | 41.4 | 154 | 0.23 | -3.21 % | -0.43 % | 0.69 | 7.3 |
| xf_hi_hot_lv | 24.1 | 33.0 | 133 | 0.43 | -0.89 % | -0.36 % | 0.69 | 7.9 |

Loss: the conductance across bp in calibration mode without the cell, 1/|Z| at the peak of a
differential AC current into bp (G: current into one side per volt of differential bp). -G0: the
cell's slope at vd = 0 from a DC sweep of the cell alone with the bias. The cell's current in
calibration is the whole IP's less the same IP without the cell (the tails' 7 uA come through bp's
loads); in normal operation the IP's current with and without the cell agree to 10 nA. With kick held
low the differential bp stays under 70 nV for 2 us (tt, xf_hi_cold_hv). Met: growth (tau under 1 us
and r >= 1.26 at every corner), current (8.8 uA at tt against 25), off state, the kick's start
(8..13 mV of differential bp 0.2 us in). Missed: the amplitude window (30..50 mV) at every corner and
the 0.5 % frequency line at every corner. Beyond the linear part, the error grows with amplitude and is largest
cold (-1.8 % at ss_cold, -2.8 % at xf_hi_cold_hv; not separated further into the integrators'
compression and the pair's harmonics); the linear part (-0.26..-0.43 %) is the pair's and the integrators' capacitance and phase in calibration.

1. **A degenerated pair sets the amplitude far over the window.** Split tails from nb with
   res_high_po between the sources (lvt 8/0.5 and 10/0.35, 1..3 units of 4 kOhm, 3.5..8 uA a side):
   the describing function of the DC characteristic against each corner's loss gave 120..230 mV and
   more (n4, 3 units: r held within 1.26..1.39, amplitude past 240 mV). Cause: a pair's
   transconductance is at most I/(2 n Ut) while its current swing is at most I, so its knee is at
   2 n Ut (about 67 mV differential at 27 C) or more; degeneration moves the knee out by (1 + gm Rd/2)
   and flattens the large-signal conductance up to it, and with the loss at 1/1.2 of -G0 the amplitude
   sits past the knee. Without degeneration (tanh) the amplitude is 4 n Ut sqrt(1 - 1/r), about 60 mV
   at r = 1.2 at 27 C and 1.5 times more hot. So no single pair meets both the growth line
   (r >= 1.15..1.2 at every corner) and 50 mV. Attempt 1 (recorded): the plain pair on nb, no fix.
2. **Gain ahead of a hard clip costs phase at these currents.** Attempt 2: a translinear clip
   (stage 1 a degenerated crossed nfet pair; its drains into PMOS diodes carrying Il = I1 - Isub;
   an lvt PMOS pair on the diodes' gates with tail Ib drives bp: -G0 = G1 Ib/(2 Il), clipped hard at
   G1 vd = Il), its currents from Iv = (V(nb) - Vgs(lvt))/R. The describing function put the amplitude
   at 41..52 mV over the eight corners (33 mV in the transient at tt), but the oscillation ran 7.2 %
   under fc at tt (10.40 against 11.21 MHz), 6.4 % of it linear (AC with cal = 1). Cause: the diode
   nodes at 0.3 uA (nUt/I about 110 kOhm, tens of fF) put a pole near 30 MHz in the loop; by estimate
   (not run), 2 uA a diode and 10 uA a stage-1 side would be needed for 3 degrees at 10 MHz, about
   the whole 25 uA budget.
   Not taken.
3. **The tail from a reference that tracks the loss.** Attempt 3 (the sheet): the crossed lvt pair
   without degeneration (fast: no internal node on the differential path), its tails a copy of
   Iv = (V(nb) - Vgs(m_ref))/R_ref (lvt 2/4 near its zero-TC density: V(nb) - Vgs = 83..115 mV over
   the corners). r spreads 1.26..1.77 (1.41 against 1.54 with the tails on nb), which keeps the
   amplitude to 110..159 mV with tau under 1 us everywhere. Still over the window.
   What would meet it: keep the pair in its small-signal range and set its tail with a slow
   amplitude loop (rectified bp against a reference, the loop's own integrator), so the amplitude is
   the reference's and not the pair's knee; the reference needs a voltage steadier than nb's
   currents give (I_nb R moves 1.9 times over the corners, n Ut 1.53 times from -40 to 85 C, against
   the window's 1.67): the bias's bandgap, for example its current brought to the cell as a port.
   That is a change of the cell's ports and of the plan (architecture, "Oscillation").
4. **The 102.4 ns kick nearly cancels itself at 10 MHz.** A rectangular current of length Tk
   leaves a resonator of period T with |sin(pi Tk/T)| of its largest start: 0.075 at 10 MHz for
   16 cycles of 156.25 MHz. At tt on the schematic core (11.08 MHz) the 102.4 ns kick started 10.2 mV
   and a 51.2 ns kick 21.4 mV (0.2 us in). Fix (for the logic): kick for 8 cycles (51.2 ns, half a
   period); the cell needs no change.

Cell's switch (cal = 1: tails on nb): m_pass gated by cal, m_off (tg to vss) by calb, and m_pu holds the PMOS
line pb at vdd when cal = 0.

### emmtone_negm, round 2 (charge kick, frequency error, least amplitude)

Runs (scratch, build/h_negm/r2): the extracted core (`signoff extract signoff/emmtone_core.toml
emmtone_core` after merging main: the drawn cal switch, cal as the core's last port) with the bias
schematic and the cell's xschem netlist, ip_frame surroundings, codes tt 17, ss 10, ff 27,
xs_lo_hot_lv 28, xf_* 9. ac3.sp: normal-mode fc = sqrt(f1 f2); in calibration a probe current across
bp (zero DC), the peak of |v(outp)-v(outn)| with the cell off (G_loss = 1/Z) and on (f_on, G_net;
r = 1 + G_net/G_loss). osc_x.sp: cal = 1, kick 102.4 ns from 50 ns through 1 kOhm, 10 us at a 1 ns
step limit, amplitude and frequency from interpolated zero crossings over the last 2 us (19 periods).
The sheet (m_x 80/0.35, m_t 6 x 1.85/2, m_ref nfet 8/1 on 40 kOhm, m_c 15.8/1, c_k 11.4 x 11.4):

| corner | fc (MHz) | f_on/fc - 1, AC | G_loss (uS) | r | start (mV) | amplitude (mV pk diff) | f_osc/fc - 1 | cell from vdd (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.450 | -0.024 % | 28.2 | 1.40 | 52.9 | 106 | -0.26 % | 2.72 |
| ss_hot | 9.263 | +0.022 % | 25.3 | 1.26 | 54.8 | 99 | -0.11 % | 2.57 |
| ss_cold | 9.340 | +0.010 % | 24.3 | 1.32 | 50.2 | 75 | -0.38 % | 1.81 |
| ff_hot | 9.568 | -0.056 % | 33.1 | 1.52 | 45.0 | 145 | -0.19 % | 4.10 |
| ff_cold | 9.685 | -0.076 % | 32.3 | 1.51 | 43.8 | 99 | -0.49 % | 2.76 |
| xs_lo_hot_lv | 9.566 | -0.154 % | 35.3 | 1.43 | 36.1 | 132 | -0.20 % | 4.18 |
| xf_hi_cold_hv | 9.601 | +0.024 % | 23.6 | 1.39 | 67.3 | 84 | -0.49 % | 1.81 |
| xf_hi_hot_lv | 9.447 | +0.112 % | 24.5 | 1.28 | 62.1 | 102 | -0.12 % | 2.50 |

Start: the peak of the first half period after kick's rise; the zero crossings that follow come at
the half period (79, 133, 186 ns at tt), growth normal, and no step at kick's fall. With kick held
low |vd| stays under 0.1 uV for 2.5 us (tt). The cell in calibration at tt: 8.6 uA (the IP's .op, cal = 1,
the cell on against off; 2.7 uA of it from the cell's vdd, the tails' part through bp's loads); in
normal mode the IP's current with and without the cell agree to 1 nA. Met: the kick (36..67 mV), the
oscillation within 0.5 % of fc at every corner (-0.11..-0.49 %, ff_cold and xf_hi_cold_hv with
0.01 % to spare), r >= 1.26 with the spread cut from 1.40 to 1.21 (max/min). Missed: the linear part
under 0.1 % at two corners (xs_lo_hot_lv -0.154 %, xf_hi_hot_lv +0.112 %), and 30..50 mV.
Cost: the cell now adds about 0.3 pF a side to C1 in normal mode (fc at tt 9.45 MHz against 9.72
with the first cut's cell at code 17): about two unit tiles, the codes move down by about two
unless C0 gives them back.

5. **A charge kick in place of the current kick.** c_k (MIM 11.4 x 11.4, about 0.26 pF) is held at
   vss while kick = 0 and switched onto outp (nfet 1/0.15) while kick = 1: a charge Ck V(bp) leaves
   outp at the rise and nothing at the fall, whatever the pulse length. First try 10 x 10 (0.2 pF)
   gave 31..57 mV: Ck/C1 holds over corners, but C1 does not, the code does (xs_lo_hot_lv and ff
   at codes 27..28 carry the most C1); 11.4 x 11.4 gives 36..67 mV. Off, the switch adds about 1 fF
   to outp (a min-length 1 um drain; estimated, not run): no dummy on outn.
6. **The cell's capacitance and phase moved the oscillation -0.31..-0.39 % (linear).** Cause: the
   pair's channel and its phase come on with cal (the core's own change with gm_in off is +0.01..+0.08
   % by the probe's peak, small against it). Fix: m_c, an nfet a side, gate on bp, source and drain
   on cal: inverted in normal mode, off in calibration, so about the capacitance that comes in with
   the pair leaves bp. The cell's part grows with its tail current (hot, low R), so a fixed m_c
   leaves a spread: 0.20 % with m_x 10/0.35 and m_c 5.3/1 (-0.10..+0.10 %), 0.27 % with m_x 80/0.35
   and m_c 15.8/1 (-0.15..+0.11 %, the sheet).
7. **r spread 1.26..1.77 from the lvt reference's temperature.** The tails as (V(nb) - Vgs)/R with an
   lvt m_ref near its zero TC stay flat with T while the weak-inversion pair's gm is I/(2 n Ut): r
   fell hot. Fix: m_ref a regular nfet_01v8 8/1 at a lower density than nb's devices: V(nb) - Vgs is
   then a difference of like devices, rising with T, and R_ref 40 kOhm: r 1.26..1.52 (max/min 1.21).
8. **The oscillation ran -0.40..-0.87 % from fc with m_x 10/0.35, past 0.5 % at five corners.**
   The amplitude is the pair's own: the describing function of the cell's DC characteristic against
   G_loss gives 119 and 91 mV at tt and xf_hi_cold_hv (transient 120, 93): its knee (I_sat/G0) is
   86 mV, n about 1.65 for the short lvt device, not the 2 n Ut = 67 mV of n = 1.3. Wider (40/0.35,
   80/0.35) deepens the weak inversion: knee 79 mV at 40/0.35; at 80/0.35 the amplitude is 10..12 % less and the
   amplitude-dependent error fell more than the amplitude's square (-0.96 to -0.52 % at
   xf_hi_cold_hv with 80/0.35): the wide pair's capacitance grows with the swing and offsets part of
   the integrators' compression. 80/0.35 (the sheet) brings all eight corners inside 0.5 %; a regular
   nfet 20/1 or 20/0.5 pair was no better than 10/0.35 (knee 89 mV).

9. **In the project's osc testbench the oscillation ran 0.19..0.51 % under fc, ff_cold past
   0.5 %.** The osc testbench (benches/osc.sp: trim search, comparator edges over 4..9 us at a 2 ns
   step, the schematic comparator on lp) with m_c 15.8/1: f_osc/fc - 1 from -0.19 % (ss_hot) to
   -0.51 % (ff_cold), -0.49 % at xf_hi_cold_hv, every corner negative: the amplitude's part is one
   sign, and m_c 15.8 cancelled only the linear part. Fix: m_c 19/1 (about 25 fF more a side leaves
   bp in calibration, +0.25 % by its share of C1), which centres the two parts: 0.02..0.33 % (osc
   testbench, the eight corners, extracted core).

## emmtone_cmp

The calibration comparator (xschem/emmtone_cmp.sch; ports vdd vss inp inn nb cal out). It
squares the oscillation on lp (lpp/lpn, 30..50 mV peak differential, CM 0.95..1.05 V, 7..13
MHz) into out for the logic; out = 1 when inp > inn. An lvt pair (2/0.5) on lvt diode loads
(4/0.5) gives da/db a gain of about 1.4 and a small swing, so its drains kick little charge
back into lp; half of each side's current is mirrored to o2, which swings rail to rail, then
o1 = not o2 and out = nor(o1, hold). The hysteresis is a current of 1/32 of the tail's units
(four 1/2 units in series against eight in parallel; 0.22 uA at tt), steered by o1 and o3 =
not o1 into side b while out is low and into side a while it is high, so the trip points sit
at about +-dI/gm of the pair. cal = 0 ties the local tail line nbl to vss (m_dis), holds o2
low and out low. hold is cal inverted with a slow fall (m_hd_n 0.42/16 into the 8/4 MOS
capacitor m_hd_c, about 130 ns at tt, ss_cold and ff_hot): o2 stays low and out gated
while the tails and mirrors start, so the hysteresis current starts on side b and the
comparator powers up low. m_o_b is 3 % wider than m_o_a on purpose (about 1 mV towards low at
zero input, inside the hysteresis). No clock.

Figures (scratch benches in plain ngspice, the kit's models with the res/cap corner files as
signoff writes them, the bias from build/netlist/emmtone_bias.spice, the cell from
build/netlist/emmtone_cmp.spice; input through 1 kOhm with 4.85 pF a side; out loaded with 20 fF):

| corner | hysteresis, mV (trip up / down) | supply, uA: zero input / 30 mV sine / off | delay at 30 mV, ns (rise/fall) | at 50 mV | duty at 30 mV, % | out rise/fall, ns | C in, fF, on / off (30 mV, 10 MHz) |
|---|---|---|---|---|---|---|---|
| tt | 5.6 (5.8 / 0.1) | 16.5 / 17.3 / 0.001 | 9.4 / 6.3 | 7.7 / 5.8 | 46.9 | 0.62 / 0.50 | 6.36 / 2.26 |
| ss_hot | 6.2 (5.4 / -0.9) | 14.4 / 14.8 / 0.003 | 10.9 / 8.5 | 9.1 / 7.6 | 47.6 | 0.72 / 0.58 | 6.19 / 2.32 |
| ss_cold | 4.1 (1.9 / -2.2) | 9.0 / 9.2 / 0.0001 | 10.7 / 11.2 | 9.2 / 9.5 | 50.5 | 0.78 / 0.62 | 6.30 / 2.27 |
| ff_hot | 7.5 (8.3 / 0.8) | 28.8 / 32.9 / 0.15 | 9.1 / 4.6 | 7.1 / 4.4 | 45.5 | 0.63 / 0.53 | 6.53 / 2.43 |
| ff_cold | 4.7 (5.6 / 0.8) | 17.8 / 19.5 / 0.0003 | 8.0 / 4.8 | 6.5 / 4.5 | 46.8 | 0.58 / 0.50 | 6.56 / 2.31 |
| xs_lo_hot_lv | 7.2 (4.7 / -2.4) | 24.4 / 24.5 / 0.003 | 8.8 / 7.7 | 7.3 / 6.6 | 48.9 | 0.67 / 0.56 | 6.40 / 2.32 |
| xf_hi_cold_hv | 4.4 (6.0 / 1.6) | 11.6 / 13.9 / 0.0003 | 9.5 / 5.5 | 7.8 / 5.4 | 46.0 | 0.63 / 0.56 | 6.39 / 2.31 |
| xf_hi_hot_lv | 6.7 (6.8 / 0.1) | 16.6 / 17.7 / 0.13 | 9.9 / 6.4 | 8.1 / 5.8 | 46.5 | 0.70 / 0.54 | 6.35 / 2.44 |

Hysteresis from slow ramps (-20 to +20 mV differential over 20 us and back), at out =
vdd/2. Every sine run gave one rising and one falling edge an input period (20 periods from
2 us), the output period equal to the input's to 0.1 ps. Power-up (cal stepped at 1 us with
both inputs at 1.0 V): out stays under 0.2 mV at every corner (no edge). The small-signal
input capacitance (AC at 10 MHz, inputs at 1.0 V) agrees: 6.29 / 2.26 fF at tt, 6.21 / 2.27 at
ss_cold, 6.42 / 2.43 at ff_hot; on and off differ by at most 4.2 fF a side, the conductance is
under 0.01 uS. Also run: CM 0.95 V at ss_cold and xs_lo_hot_lv, CM 1.05 V at ff_hot,
xf_hi_cold_hv and ss_cold, 7 and 13 MHz at tt, 13 MHz at ss_cold (30 mV): one edge a period,
delay 4.6..11.3 ns.

1. **The cross-coupled (Allstot) load gave no hysteresis, then a corner-bound one, and was
   slow.** First cut: lvt diode loads 2/0.5 with cross-coupled 2.2/0.5 (ratio 1.1): 0.08 mV
   of hysteresis at tt. Cause: the hysteresis is 2 n UT ln(a) of the effective ratio, and the
   loads' output conductance takes about 0.1 off a at L = 0.5. A ratio of 1.15..1.25 gave 3..9
   mV at tt but 0.1..5.9 mV over the corners (gds over gm moves), and with L = 2 loads for a
   steady ratio the delay at 30 mV was 28 ns: the latch nodes swing 0.6 V on about 100 fF,
   and near the trip only the pair's slowly growing differential current charges them. Fix:
   no latch in the signal path; a linear pair on diode loads, hysteresis by a current steered
   from the output (its trip point is a current ratio over the pair's gm).
2. **A narrow hysteresis source spread the hysteresis 3.6..12.4 mV.** A 0.42/2 device
   against 5 um tail fingers: narrow-width effects move the ratio over the corners. Fix: unit
   devices, the tail eight 1/2 units in parallel and the source four in series: 4.1..7.5 mV.
3. **The comparator powered up high at ss_cold.** With hold falling in about 35 ns
   (m_hd_n 0.42/8 into a 4/4 capacitor) and o2's pull-down 0.42/0.15, o2 rose to 0.68 V while
   hold was still near 0.8 V (the PMOS mirror to o2 starts before the NMOS mirror's diode
   charges; the weak pull-down at ss_cold could not hold it), the hysteresis current followed
   to side a and out went to 1.62 V 40 ns after cal. Fix: hold falls in about 130 ns (0.42/16
   into 8/4) and o2's pull-down is 1/0.15; out stays under 0.2 mV at every corner.
4. **o2 idled near the inverter's threshold.** With o2 itself steering side a's hysteresis
   switch, o2 sat at 0.57 V at zero input (the mirror stage's gain is limited by the L = 0.5
   loads, and the half-on switch took part of the hysteresis current). Fix: the switches are
   driven by o1 and o3, full swing.
5. **Longer loads for accuracy cost 4 ns.** L = 1 loads (8/1, 4/1) held the systematic
   offset to -0.5..+1.7 mV but put the delay at 30 mV at 10.0..15.8 ns (6.3..11.2 ns now). Back to L = 0.5 with a first
   inverter of threshold about 0.75 V and m_o_b 3 % wide (systematic centre -0.2..+4.6 mV).
6. **Regular PMOS loads leave the pair no headroom.** pfet_01v8 loads (2/1, against the lvt's
   larger mismatch) put da at 0.36 V at ss_cold (tail 0.30 V: the pair in triode) and the delay
   at 22 ns. Not taken.
7. **Random offset is too large (open).** With the kit's mismatch (tt, MC_MM_SWITCH = 1,
   .option seed 1..16, the ramp bench at +-40 mV) the trip centres spread -31.0..+22.5 mV,
   sigma 14.6 mV (mean -1.0 mV); the hysteresis itself held 5.4..5.9 mV. By the kit's
   coefficients (lvt NMOS 5.5 mV um, lvt PMOS 10.9 mV um) the pair gives about 7.7 mV and the
   lvt loads and mirrors about 13 mV at the input. The offset moves only the duty cycle while
   both trip points stay inside the peak amplitude: seed 3 trips down at -33.8 mV, so at 30 mV
   peak it would stay high (no edge, cal_fail); 7 of 16 seeds powered up high (the offset, not
   the hold, sets the state once it exceeds half the hysteresis: one edge at power-up). The
   pair cannot grow much: its gate area sets the on/off capacitance step (4 fF at 1 um^2, 10 fF
   allowed). Candidates: longer lvt loads and mirrors with a lower gm_p/gm_n (area against
   delay, note 5), and a slow duty-cycle loop that trims the offset.
