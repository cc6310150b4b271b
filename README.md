# emmtone

emmtone is a 10 MHz, Q = 5 continuous-time gm-C bandpass filter: hard IP in SKY130
at 1.8 V (1.62..1.98 V, -40..85 C) that selects the low-level pilot tone riding on
the received signal of an optical link and hands it to a power detector. It is a
two-integrator state-variable loop of fully differential OTA-C integrators with a
stability-margined loop: each integrator's parasitic pole p must satisfy the
Routh-Hurwitz bound 2p/wn > 4Q - 1/Q (p > 99 MHz at Q = 5), and the design holds
more than twenty times that. The centre frequency is set once per process corner by
a 5-bit capacitor trim on static pins; Q has no trim.

The core (four OTAs, two CMFBs, both capacitor banks) is drawn in Magic and every
row is judged on its extraction (capacitance only); the bias stays schematic. A
real-number SystemVerilog model of the loop (model/emmtone_filter.sv, run in Icarus)
carries each integrator's fitted gain, lag pole and lead, and model/routh.py gives the
loop's Routh-Hurwitz margin; the datasheet is doc/datasheet.md.

The IP is gaining an on-chip calibration against the link's reference clock (156.25
MHz): in calibration mode (pin `cal` high) the filter oscillates near its own centre
frequency, a comparator squares the oscillation for a counter, and a search will set the
capacitor code. Built so far (calibration part 1): the analog half. gm_in's tails switch
off inside the drawn core (emmtone_cal_switch), a negative-transconductance cell
(emmtone_negm) goes onto bp with a charge kick that starts the oscillation (pin `kick`),
and a continuous-time comparator (emmtone_cmp) on lp drives pin `osc`; negm and the
comparator are schematic leaves beside the drawn core, drawn into it in part 2. The
calibration logic (rtl/, part 3) is not built yet: today the pins cal and kick come from
the testbench, and in normal operation both are held low. Until then the IP has no logic
testbench, digital flow or logic fault.

## Block diagram

```
                 trim0..4 (static)            trim0..4
                      |                          |
                [emmtone_capbank C1]       [emmtone_capbank C2]   (one interleaved array)
                      |                          |
 inp,inn --[emmtone_ota_in gm_in]--> bp --[emmtone_ota gm2]--> lp
                      ^   |                                 |
                      |   +--[emmtone_ota_q gm_q, bp -> bp, outputs crossed] (damping)
                      +------[emmtone_ota gm1, lp -> bp, outputs crossed]---+
                 bp = outp,outn --> power detector (0.2 pF +- 0.02 pF a side in all)

 [emmtone_cmfb] on bp and on lp: resistive sense (MIM bypass) -> error amp -> cmc,
                the PMOS load gates of every OTA on that node
 [emmtone_bias]: constant-gm beta multiplier + start-up -> nb (tails); bandgap -> vcm = 1.0 V

 Calibration mode (cal = 1; normal mode: cal = 0, kick = 0):
   cal --> [emmtone_cal_switch] in the core: gm_in's tails to vss (no input reaches bp)
   cal --> [emmtone_negm] on bp: crossed weak-inversion pair, net damping negative, the
           filter oscillates near its own fc; kick --> its charge kick (Ck onto outp)
   cal --> [emmtone_cmp] on lp: continuous-time comparator, ~5 mV hysteresis --> osc
```

H_bp(s) = (gm_in/C1) s / (s^2 + (gm_q/C1) s + gm1 gm2/(C1 C2)); wn = gm/C,
Q = gm/gm_q, peak gain gm_in/gm_q (gm_q taken with the loop's losses).

## Results

Run: `signoff run signoff/emmtone.toml` (the whole of CI's run; the figures below are
from that run on 2026-12-25, the one the datasheet names), netlist: emmtone_core
extracted from build/layout/emmtone_core.gds (capacitance only, Magic) with emmtone_bias,
emmtone_negm and emmtone_cmp from their schematics. signoff labels such a mixed netlist
"schematic" in its table; the decks' cells.spice hold the extracted core. Corners: the
five locked (tt; ss and ff, each at 85 and -40 C, with resistors and capacitors at the
same extreme; ss at 1.62 V, ff at 1.98 V) and three crossings kept as corners (design
review C1, C3, C4): xs_lo_hot_lv (ss, R and C low, 85 C, 1.62 V), xf_hi_cold_hv (ff, R
and C high, -40 C, 1.98 V), xf_hi_hot_lv (ff, R and C high, 85 C, 1.62 V). Every
testbench that needs a trimmed filter first searches the code at 27 C and 1.8 V (a
bisection: five AC sweeps, design review L4).

| row | limit | result, worst (where) | testbench | corners | netlist |
|---|---|---|---|---|---|
| fc | 9.5..10.5 MHz | 9.78..10.31 MHz (ff_hot 1.62 V, ss_cold 1.98 V) | tune | all eight, 1.62 and 1.98 V | extracted core |
| q | 4.0..6.0 | 4.75..5.31 (xs_lo_hot_lv 1.62 V, ss_cold 1.98 V) | tune | all eight, both supplies | extracted core |
| gain | -1.5..+1.5 dB | -0.69..+0.23 dB (xs_lo_hot_lv 1.62 V) | tune | all eight, both supplies | extracted core |
| im3 | <= -40 dBc | -43.6 dBc (xf_hi_cold_hv); -52.3 dBc at tt | im3 | all eight | extracted core |
| pole | >= 200 MHz | 2645 MHz (xf_hi_cold_hv); Routh-Hurwitz margin (routh.py, fitted A, p, z) 26.3..181.3 | pole | all eight | extracted core |
| ring | <= 1 % | 3.1e-6 % (xf_hi_hot_lv) | step | all eight | extracted core |
| startup | <= 2 us | 0.83 us (xf_hi_hot_lv) | startup | all eight | extracted core, schematic bias |
| idd | <= 600 uA | 327 uA at tt; 203..525 uA over the corners (max xs_lo_hot_lv) | startup | tt (row); all eight | extracted core |
| fc, q, gain under mismatch | as above | 9.96..10.23 MHz, 5.04..5.15, -0.14..-0.02 dB | tune | tt, 16 samples | extracted core |
| function_tt | >= 16 dB | 20.5 dB | function | tt | extracted core |
| function | >= 16 dB | 20.0 dB (xs_lo_hot_lv) | function | all eight | extracted core |
| cmfb_pm | >= 45 deg | 70.4 deg (ss_cold), at trim code 0; the margin falls as the code rises (cmfb_pm_code) | cmfb | all eight, both loops | extracted core |
| fc_load (project row) | 9.5..10.5 MHz | 9.79..10.29 MHz | tune_load | all eight | extracted core |
| cm_start_ramp (project row, H2, H7) | <= 20 mV | 2.90 mV (ff_hot) | startup, 100 us ramp | all eight | extracted core |
| cm_start_fast (project row, H2, H7) | <= 20 mV | 918 mV (xf_hi_cold_hv), 52..918 mV, **missed** (pending, two rounds of recorded attempts) | function, 1 us ramp | all eight | extracted core |
| power-up readiness, t_ready_us (no row, L1, L7) | the logic's wait, 6.55 us | 2.17..3.75 us after 1.62 V on the 1 us ramp (max xf_hi_cold_hv, tt 2.79); 2.19..3.55 us on the supply step (max xf_hi_cold_hv, tt 2.69) | function; startup | all eight | extracted core |
| out_cm (project row, H8) | 0.95..1.05 V | 0.971..0.981 V (ss_cold 1.62 V) | tune | all eight, both supplies | extracted core |
| im3_mismatch (project row, H6) | <= -40 dBc | -43.3 dBc; -45.0..-43.3 dBc over samples 1..8 | im3 | xf_hi_cold_hv, 8 samples | extracted core |
| iref_mismatch (project row, H6) | sigma/mean <= 3.3 % | 1.7 % over samples 1..8 | im3 | xf_hi_cold_hv, 8 samples | schematic bias |
| osc_fc (project row, K2) | <= 0.5 % | 0.33 % (ff_cold); 0.03..0.33 %, the oscillation under fc at every corner | osc | all eight | extracted core, schematic negm and comparator |
| osc_amp (project row, K2) | 30..50 mV | 75 (ss_cold) .. 146 mV (ff_hot), **missed** (pending, four recorded attempts) | osc | all eight | as above |
| osc_growth (project row, K1) | <= 1 us | 0.31..0.60 us (ss_hot) | osc (calibration-mode AC) | all eight | as above |
| osc_idd (project row) | <= 60 uA | 4.3 uA at tt; 2.2..8.5 uA over the corners (gm_in's 19 uA off, negm and comparator on) | osc | tt (row); all eight | as above |
| osc_tone (project row) | <= 0.1 % | 0.0012 % (ff_hot) | osc, 9.6 MHz tone of 50 mVpp | all eight | as above |
| osc_start (project row, K1) | <= 1 us | 0.22 us (ss_hot); 0.06..0.22 us | osc_start, code 16 | all eight | as above |
| cal_off (project row) | <= 1 uA | 0.15 uA (ff_hot) | cal_off | all eight | schematic negm and comparator |
| cm_release (project row, M1) | <= 20 mV | 0.0012 mV (tt); 0.0001..0.0012 mV over both releases | cm_release, released from cmc_bp and cmc_lp at opposite rails, 60 us | tt, ss_hot, ff_hot, xs_lo_hot_lv, xf_hi_cold_hv at 1.98 V | extracted core |
| cmfb_pm_code (project row, M1) | >= 45 deg | 56.0 deg (ff_cold, lp loop, code 26); 56.0..77.1 deg | cmfb_code, at each corner's searched code | all eight, both loops | extracted core |
| fc_drift (stretch) | <= 3 % | 2.10 % (xf_hi_hot_lv 1.98 V) | tune | all eight, both supplies | extracted core |
| noise (stretch) | <= 300 uV | 374 uV (xf_hi_hot_lv), missed | noise | all eight | extracted core |
| model_fc | <= 5 % | 0.23 % (xf_hi_cold_hv); 0.17..0.23 % | model | all eight | extracted core against the model |
| model_q | <= 5 % | 0.52 % (tt); 0.36..0.52 % | model | all eight | extracted core against the model |
| trim code chosen (C2, L3) | 2..29 | 8 (ss_*, xf_hi_*) .. 26 (ff_*, xs_lo_hot_lv); tt 15 | tune | all eight | extracted core |

The two mismatch rows run 8 fixed-seed samples in CI, not the 16 that design review H6
asks for: with 16, `.ci/run` took 32 min on 8 cores and 210 core-minutes, over its 30
minute aim (signoff/emmtone.toml says so beside the rows). A sample's draw depends on the
netlist's list of devices, so each added device moves every sample: the reference
current's sigma over mean over samples 1..8 is 1.7 % in this run.

The calibration mode, whole IP at tt (cal_exit testbench, `make review`, extracted core,
schematic negm and comparator): oscillating until cal falls at 3 us, then normal mode with
the function testbench's two tones. What the run measures: the output is within 1 % of its
peak of the same run's waveform 4..5 us after cal falls from 2.14 us after cal falls. That
waveform is not the settled one: against a part that was never calibrated, the output is
still more than 1 % off 2.14 us after cal falls (3.4 % of its peak then, 1.1 % 44 us
later: the cal_exit deck run to 50 us twice, once with cal and kick held low, tt,
extracted core), because the negative-gm cell's tail current decays slowly once cal falls
(its mirror node nv has no pull-down), leaving some negative conductance across bp. No
row of the specification binds the exit.

Supply rejection at 10 MHz (psrr testbench, tt, 8 fixed-seed mismatch samples, `make
datasheet`): -7.0..-6.6 dB to the output's common mode (the CM loops' bandwidth is a few
MHz), -45.8..-36.9 dB to its differential voltage (from mismatch alone).

The core alone, `signoff run signoff/emmtone_core.toml` (kind analog; corners tt, ss_hot,
ff_cold): SIGNOFF PASS. DRC: zero errors in the PDK's KLayout deck and in Magic's full
rules; LVS: match against build/netlist/emmtone_core.spice; extraction (C only); area
58,536 um^2 (row core_area, the plan's 0.06 mm^2); each integrator's lag pole in the
core alone with the bias from the testbench (row core_pole); the planted layout fault
(gm1's input wires crossed) fails the LVS. Layout and its matching: doc/layout.md.

Every other locked corner and crossing (ss with R and C low and ff with R and C high at
both temperatures and supplies, ff low R and C at 85 C and 1.62 V), each testbench run
once outside CI on the extracted core before the H2, H6 and H8 changes: doc/crossings.md
(`make crossings`).

The stability-margined loop, at tt (pole testbench, extracted core): each integrator's
lag pole, fitted from its OTA's transconductance in place, is 4742 MHz (gm1) and
4772 MHz (gm2); with ideal integrators, wn = 2 pi 10 MHz and Q = 5 the Routh-Hurwitz
bound is p_min = wn (4Q - 1/Q)/2 = 99 MHz. With each integrator's fitted gain, pole
and lead, model/routh.py puts the loop's margin p/p_min at 47.4 at tt and 26.3
(xf_hi_cold_hv) .. 181.3 (xs_lo_hot_lv) over the corners (pole testbench, rh_margin).

The real-number model (model testbench, every corner: the in-place fits set its
parameters, then Icarus runs it and its fc and Q are measured as the transistors'
are) agrees with the extracted core within 0.23 % in fc and 0.52 % in Q (the in-place fits
see the calibration's cells, off, on the integrating nodes). Records too
long for CI use it (`make model-records`, doc/model-records.md): IM3 against tone
level, a 32 us output spectrum, and fc and Q against each integrator's gain and pole.

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
`signoff run signoff/emmtone.toml` ends SIGNOFF OPEN: every row above is met except
cm_start_fast (the 1 us ramp, missed after seven recorded attempts: the common-mode
reference's start overshoots, doc/design-notes.md, emmtone_bias 6), osc_amp (the
oscillation's amplitude, missed after four recorded attempts: a crossed pair with the
growth margin settles at about 1.4 times its knee, doc/design-notes.md, emmtone_negm)
and the five rows of the calibration logic, which is not built yet (cal_bench,
cal_reset, cal_route, cal_setup, cal_hold); all seven stand in signoff/pending. The lock
is compared and the four planted circuit faults are caught: the damping OTA's outputs
uncrossed fails function_tt, the bias without its start-up fails startup, the integrator
OTA's degeneration drawn at the narrow width fails q (Q about 3), the kick's capacitor
left off its switch fails osc_start (no edge within the 2 us run). signoff/pending also
holds the stretch row missed (noise, one recorded attempt), the plan's targets that no
row judges and that are not met yet (design review F1, F4, F5, the trim range's centre,
the comparator's offset) and the cells, rows and fault of the specification not built
yet (the calibration's later parts, the macro). The design review's cases and their runs
are in doc/design_review.rst; each design failure met, with cause and fix, in
doc/design-notes.md. The datasheet is doc/datasheet.md
(`make datasheet`), made from the same run.

## Commands

The main job, the whole IP from power-up selecting the tone at the typical corner
(extracted core):

    make run

The tests (the measurement scripts' pytest tests, then `signoff run` on each
configuration in signoff/, then the pending list):

    make test

CI runs `bash .ci/run`, which installs what is missing and then runs `make test`. On a
clean clone of bd050df with an empty HOME it took 28 min 22 s wall time on 8 cores and 208
core-minutes (emmtone.toml SIGNOFF OPEN on its pending rows alone, emmtone_core.toml
SIGNOFF PASS).
`make model-records` makes the model's long records (doc/model-records.md).
`make datasheet` writes doc/datasheet.md and its plots (doc/datasheet/) from a whole
`signoff run` of signoff/emmtone.toml (REPORT=DIR names its --out folder; without it the
target makes one) and from its own curve testbenches (bp_curve, trim_table, tune swept over
temperature and supply). `make review` reruns the design review's records that no row
judges (per-OTA IM3, pole and fc at held codes, capbank R C, operating-point margins);
`make crossings` runs every row's testbench at every crossing and writes doc/crossings.md.

## Cells and ports

| cell | file | what |
|---|---|---|
| `emmtone` | spice/emmtone.spice | top: bias + core + the calibration's cells; ports vdd vss inp inn outp outn trim0..trim4 cal kick osc |
| `emmtone_core` | spice/emmtone_core.spice, layout/emmtone_core.tcl | 4 OTAs, 2 CMFBs, 2 capbanks, the switch on gm_in's tails (emmtone_cal_switch, layout/emmtone_cal_switch.tcl); drawn |
| `emmtone_negm` | xschem/emmtone_negm.sch | calibration: crossed weak-inversion lvt pair on bp, its tails on with cal; m_c that keeps fc in calibration; the charge kick (a MIM switched onto outp by kick); schematic |
| `emmtone_cmp` | xschem/emmtone_cmp.sch | calibration: continuous-time comparator on lp with about 5 mV hysteresis, powered with cal, output osc held low without it; schematic |
| `emmtone_bias` | xschem/emmtone_bias.sch | constant-gm bias on res_high_po (nb), start-up, vcm from a current-mode bandgap on the vertical PNP; schematic |
| `emmtone_ota` | xschem/emmtone_ota.sch, layout/emmtone_ota.tcl | integrator OTA (gm1, gm2): lvt pair, split-tail res_high_po degeneration, PMOS loads; a tail bypass beside each input device (lvt 4/0.5, gate on nb, off in use) that keeps the tail's current on its output when the input common mode falls near vss (design review M1) |
| `emmtone_ota_q`, `emmtone_ota_in` | xschem/, layout/emmtone_ota.tcl | damping and input OTAs, the same circuit at 1/5 current; emmtone_ota_in's tails switch off with cal (its port) |
| `emmtone_cmfb` | xschem/emmtone_cmfb.sch, layout/emmtone_cmfb.tcl | resistive-sense CMFB, one per node |
| `emmtone_capbank` | xschem/emmtone_capbank.sch, layout/emmtone_caparray.tcl | cap_mim_m3_1 unit tiles, 5-bit binary trim, one switch a unit (C0's always on); both banks drawn as one interleaved array |

The bias, CMFB and capbank sheets are generated by scripts/gen_*.py (`make
schematics`); each sheet says so.

Calibration pins (1.8 V CMOS): cal (1: calibration mode; 0: normal operation), kick
(its rising edge starts the oscillation; driven for the first 16 clk_ref cycles of a
calibration), osc (the comparator's output, low while cal = 0). Until the calibration
logic is built, cal and kick are held low in normal operation, never left floating.

The core has test ports that the level above joins (spice/emmtone.spice): cmc_bp/cmg_bp
and cmc_lp/cmg_lp, each CM loop's two ends (the CMFB output and the load gates), where
the cmfb testbench opens the loop; lpp/lpn, the lp node, for the pole testbench's in-place fits.

Port conditions: input CM 1.0 V +- 50 mV, source <= 1 kOhm a side, up to 50 mVpp
differential a tone; the output is the bp integrating node itself, its CM 0.971..0.981 V
over the corners and supplies (row out_cm, tune testbench), and its load counts in C1,
so it must carry 0.2 pF +- 0.02 pF a side in all, a fixed MIM making up a lighter
detector (design review R2-1); trim pins static, each tied to vdd or vss and never left
floating (a floating pin leaves its units' switches, and so C1, C2 and fc, undefined),
code 0..31 (trim4 the MSB), chosen per process corner at 27 C and 1.8 V as the code
whose centre frequency lies nearest 10.08 MHz (0.8 % high, centring the drift over
temperature).

Deviation from the specification: it asks for a 4-bit binary trim of about 3 % a step.
Four bits of 3 % could not hold every corner with a code to spare after extraction (the
slow, R and C low corner needs the most C and the fast, R and C high corner the least,
and a 3 % step leaves half a step of the 5 % window to the drift; design review C2 and
doc/design-notes.md, emmtone_capbank 5), so the IP has five trim pins, code 0..31, whose
step falls from 5.7 % (code 0 to 1) to 2.1 % (code 30 to 31) at tt (C grows by one unit
a code, so the relative step shrinks). The step at each corner's chosen code, to the
next code up: tt (15) 3.0 %, ss_hot and ss_cold (8) 4.0 %, ff_hot, ff_cold and
xs_lo_hot_lv (26) 2.2 %, xf_hi_cold_hv and xf_hi_hot_lv (8) 4.1 % (trim_table
testbench at each corner, make datasheet; doc/datasheet.md gives both neighbours).

## Tools

The project needs, on PATH: `signoff` (the sign-off command: `signoff run`,
`signoff sim`, `signoff extract`), ngspice (45), xschem, Magic (with the PDK's
sky130A.magicrc), Icarus Verilog (iverilog, vvp: the real-number model), GNU make and
patch, and python3 with numpy, pytest and matplotlib (the plots); the SKY130
kit (sky130A) under $PDK_ROOT; and, for the layout PNG alone, KLayout's Python module
($PYTHON_EXE). `.ci/run` installs what is missing from Debian's packages and PyPI.

## Layout of the repository

- xschem/: the leaf schematics and xschemrc; scripts/: the generators of three of them,
  the crossings table, the layout PNG and the datasheet
- spice/: the hand-written levels above the leaves
- layout/: the Magic scripts: one per block, and emmtone_core.tcl, which places and wires them
- benches/: plain ngspice decks, their includes, and emmtone_meas.py (the
  measurements the decks leave to Python: IM3, selection, ringing, start-up, power-up
  readiness, pole fit, and in calibration mode the oscillation's frequency, amplitude,
  first edge and the settling after it)
- model/: the real-number model (emmtone_filter.sv) and its Icarus testbench
  (tb_emmtone_filter.sv), emmtone_model.py (runs and measures it), model_bench.py (the
  model testbench), routh.py (the Routh-Hurwitz script), records.py (the long records)
- signoff/: emmtone.toml (kind models, the locked rows), emmtone_core.toml (kind analog,
  the drawn core), emmtone.limits.toml (the locked limits, a copy, never edited),
  crossings/ (the crossings configuration, outside CI), pending
- tests/: test_meas.py, test_model.py, test_routh.py, test_datasheet.py (the
  measurements', the model's, the Routh-Hurwitz script's and the datasheet script's
  tests), fixtures/ (figures typed in from a published table), faults/ (planted faults:
  patches applied to a copy by signoff; each [[fault]] names the row that must catch it:
  damping_uncrossed, function_tt; bias_no_startup, startup; deg_narrow, the integrator
  OTA's degeneration at the narrow width, q; kick_off, the kick's capacitor left off its
  switch, osc_start; core_gm1_inputs_crossed, the core's LVS)
- doc/: datasheet.md and its plots in datasheet/ (generated by `make datasheet`),
  model-records.md and model/ (generated by `make model-records`), design_review.rst,
  design-notes.md, layout.md, crossings.md, the layout PNG
