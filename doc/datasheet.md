# emmtone datasheet: 10 MHz, Q = 5 gm-C bandpass filter, SKY130, 1.8 V

Generated: `make datasheet` made this page and its plots with scripts/datasheet.py (edit the script, not the page) from these runs:

- `signoff run signoff/emmtone.toml`, report of 2026-12-24 18:15 UTC, verdict **SIGNOFF OPEN**; the report's input hashes match the sources. It gives the characteristics table, the Routh-Hurwitz margins and the corner plot.
- `signoff sim signoff/emmtone.toml bp_curve --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, 2026-12-24 18:07 UTC.
- `signoff sim signoff/emmtone.toml trim_table --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, 2026-12-24 18:10 UTC.
- `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at temp=-40,-9,27,56,85 --at vdd=1.62,1.8,1.98`, 2026-12-24 18:17 UTC.
- `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at vdd=1.62,1.71,1.8,1.89,1.98`, 2026-12-24 18:18 UTC.
- `signoff sim signoff/emmtone.toml startup --corner tt --samples 8`, 2026-12-24 18:12 UTC.
- `signoff sim signoff/emmtone.toml psrr --corner tt --samples 8`, 2026-12-24 18:14 UTC.

Every figure on this page comes from transistors, the drawn core extracted by Magic (capacitance only) with the bias from its schematic (the report's run extracted build/layout/emmtone_core.gds and netgen matched it with the core's schematic, circuits match uniquely), except the plot of IM3 against tone level, which comes from the real-number model (its caption names the run), and the model rows, which compare the model with the same transistors. scripts/datasheet.py checks that every run above simulated the same cells, and reads that they are the extraction from each run's cells.spice; signoff's own tables call these runs "schematic" because the bias is one.

## 1. Description

emmtone is a 10 MHz, Q = 5 continuous-time gm-C bandpass filter, hard IP in SKY130 at
1.8 V, that selects the low-level pilot tone riding on the received signal of an optical
link and hands it to a power detector. It is a two-integrator state-variable loop of
fully differential OTA-C integrators (split-tail degenerated pairs on res_high_po, so that
gm follows a constant-gm bias), with resistive-sense common-mode feedback on both
integrating nodes and cap_mim_m3_1 integrating capacitors. Its loop is stability-margined:
each integrator's parasitic pole p must satisfy the Routh-Hurwitz bound
2p/wn > 4Q - 1/Q, p > 99 MHz at Q = 5 (section 3 gives each corner's margin). The centre
frequency is set once per process corner at test by a 5-bit capacitor
trim on static pins and then held over supply and temperature; Q has no trim.

### Block diagram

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
 [emmtone_bias]: constant-gm beta multiplier + start-up -> nb (tails), vcm = 1.0 V
```

H_bp(s) = (gm_in/C1) s / (s^2 + (gm_q/C1) s + gm1 gm2/(C1 C2)); wn = gm/C, Q = gm/gm_q,
peak gain gm_in/gm_q. The core (four OTAs, two CMFBs, both capacitor banks) is drawn;
the bias is not.

### Pins (spice/emmtone.spice)

| pin | kind | function |
|---|---|---|
| vdd | supply | 1.62..1.98 V |
| vss | ground | 0 V, substrate |
| inp, inn | analog input | differential input; CM 1.0 V +- 50 mV, source <= 1 kOhm a side, up to 50 mVpp differential a tone |
| outp, outn | analog output | the bp integrating node itself, CM 0.971..0.981 V over the corners and supplies (row out_cm: ss_cold 1.62 V .. ff_hot 1.98 V), set by vcm; its load is part of C1 (below) |
| trim0..trim4 | static digital input | capacitor trim code 0..31, trim4 the MSB, each tied to vdd or vss; never left floating (a floating pin leaves its unit's switch, and so C1, C2 and fc, undefined) |

### Operating conditions

| condition | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V | |
| temperature | -40 | 27 | 85 | C | the devices' (simulation) temperature |
| input common mode | 0.95 | 1.0 | 1.05 | V | the testbenches run at 1.0 V only |
| input level, each tone | | | 50 | mVpp diff | the IM3 row's level |
| source resistance, a side | | 1 | 1 | kOhm | the testbenches run at 1 kOhm |
| output load, a side | 0.18 | 0.20 | 0.22 | pF | the detector's input capacitance; a lighter detector is made up to 0.2 pF by a fixed MIM |
| trim pins | | | | | static: tied to vdd or vss, never floating, never switched in operation |

### Trim

At test, at 27 C and 1.8 V, the code is chosen once per part as the code whose centre frequency sqrt(f1 f2) (f1, f2 the -3 dB edges) lies nearest 10.08 MHz, and the pins are then tied and held over supply and temperature. The target is 0.8 % above 10 MHz because at one code fc falls further from 27 to 85 C than it rises from 27 to -40 C (benches/trim_search.inc gives the reason); the high target centres that drift in the window. In the temperature run of section 4 (tt, code 17, 1.8 V) fc moves -1.83 % to 85 C and +0.36 % to -40 C. Every testbench of a trimmed filter runs this search first, at the corner's process, then measures at the corner's supply and temperature.

**Deviation from the specification.** The specification asks for a 4-bit binary trim of about 3 % a step. The IP has five trim pins (code 0..31) of 6.2 % (code 0 to 1) to 2.1 % (code 30 to 31) a step at tt: with four bits of 3 % the range did not reach every corner with a code to spare after extraction (design review C2: the slow corner with low R and C ran out of codes at one end and the fast one with high R and C at the other), and a 3 % step would have left half a step of the 5 % window to quantisation alone at the slow corner. A binary capacitor trim has a step that shrinks as the code grows, so the step depends on the corner's code:

| corner | code chosen | step from code - 1 (%) | step to code + 1 (%) |
|---|---|---|---|
| tt | 17 | 3.1 | 3.0 |
| ss_hot | 10 | 4.1 | 3.9 |
| ss_cold | 10 | 4.1 | 3.9 |
| ff_hot | 27 | 2.3 | 2.3 |
| ff_cold | 27 | 2.3 | 2.3 |
| xs_lo_hot_lv | 28 | 2.2 | 2.2 |
| xf_hi_cold_hv | 9 | 4.3 | 4.1 |
| xf_hi_hot_lv | 9 | 4.3 | 4.1 |

Steps at each corner's own supply and temperature, from its trim table (run `signoff sim signoff/emmtone.toml trim_table --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`).

Codes the search chose in the report's tune runs: tt 17, ss_hot 10, ss_cold 10, ff_hot 27, ff_cold 27, xs_lo_hot_lv 28, xf_hi_cold_hv 9, xf_hi_hot_lv 9.

Static mode is tightest at xf_hi_cold_hv 1.98 V: fc 10.26 MHz at code 9, 0.24 MHz inside the row's 9.5..10.5 MHz, the least margin of the report's tune runs. The code holds over supply and temperature, so the drift and the half step that the 27 C search may land off its target add there; the step at that code is in the table above. The calibration's fine bits are the fix planned (design review H3); static mode is not changed.

Code against centre frequency, Q and peak gain at tt, 27 C, 1.8 V (run `signoff sim signoff/emmtone.toml trim_table --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, its tt part); **bold**: the code chosen at tt.

| code | fc (MHz) | Q | gain (dB) | code | fc (MHz) | Q | gain (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 20.269 | 5.153 | 0.051 | 16 | 10.251 | 4.982 | 0.032 |
| 1 | 19.092 | 5.129 | 0.040 | **17** | **9.943** | 4.980 | 0.035 |
| 2 | 18.050 | 5.103 | 0.029 | 18 | 9.655 | 4.976 | 0.038 |
| 3 | 17.115 | 5.088 | 0.025 | 19 | 9.383 | 4.974 | 0.040 |
| 4 | 16.273 | 5.069 | 0.019 | 20 | 9.126 | 4.971 | 0.043 |
| 5 | 15.512 | 5.059 | 0.019 | 21 | 8.883 | 4.966 | 0.043 |
| 6 | 14.820 | 5.046 | 0.018 | 22 | 8.654 | 4.966 | 0.048 |
| 7 | 14.189 | 5.036 | 0.017 | 23 | 8.436 | 4.962 | 0.048 |
| 8 | 13.610 | 5.024 | 0.015 | 24 | 8.235 | 4.962 | 0.053 |
| 9 | 13.070 | 5.016 | 0.016 | 25 | 8.036 | 4.962 | 0.056 |
| 10 | 12.573 | 5.011 | 0.019 | 26 | 7.847 | 4.960 | 0.059 |
| 11 | 12.113 | 5.005 | 0.021 | 27 | 7.666 | 4.959 | 0.061 |
| 12 | 11.685 | 5.000 | 0.024 | 28 | 7.493 | 4.957 | 0.064 |
| 13 | 11.287 | 4.995 | 0.026 | 29 | 7.329 | 4.956 | 0.067 |
| 14 | 10.917 | 4.989 | 0.027 | 30 | 7.172 | 4.954 | 0.068 |
| 15 | 10.571 | 4.984 | 0.028 | 31 | 7.022 | 4.953 | 0.069 |

A code step lowers fc by 6.2 % (code 0 to 1) to 2.1 % (code 30 to 31) at tt.

## 2. Electrical characteristics

Over the corners of signoff/emmtone.toml: the five locked (tt; ss and ff at 85 and -40 C with R and C at the same extreme, ss at 1.62 V, ff at 1.98 V) and three crossings kept as corners. Min and max are over every figure of the row (corner named beside it), typ is tt's figure (where tt gives two, both, in the order the row's note says; a sampled row's mean). Trim code per process corner as above.

| corner | conditions |
|---|---|
| tt | tt, 1.8 V, 27 C |
| ss_hot | ss, 1.62 V, 85 C, R and C high |
| ss_cold | ss, 1.62 V, -40 C, R and C high |
| ff_hot | ff, 1.98 V, 85 C, R and C low |
| ff_cold | ff, 1.98 V, -40 C, R and C low |
| xs_lo_hot_lv | ss, 1.62 V, 85 C, R and C low |
| xf_hi_cold_hv | ff, 1.98 V, -40 C, R and C high |
| xf_hi_hot_lv | ff, 1.62 V, 85 C, R and C high |

| row | parameter | min | typ | max | limit | unit | figures taken | status |
|---|---|---|---|---|---|---|---|---|
| fc | Centre frequency, trim code chosen per process corner at 27 C and 1.8 V, then held | 9.763 (ss_hot 1.62 V) | 9.924 / 9.958 | 10.26 (xf_hi_cold_hv 1.98 V) | 9.5..10.5 | MHz | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| q | Quality factor, no Q trim | 4.664 (xs_lo_hot_lv 1.62 V) | 4.91 / 5.019 | 5.144 (ss_cold 1.98 V) | 4..6 |  | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| gain | Peak bandpass gain | -0.6007 (xs_lo_hot_lv 1.62 V) | -0.08886 / 0.1065 | 0.3119 (xf_hi_cold_hv 1.98 V) | -1.5..1.5 | dB | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| im3 | Two-tone IM3, 9.8 and 10.2 MHz, 50 mVpp differential each | -62.41 (xs_lo_hot_lv) | -53.64 | -43.64 (xf_hi_cold_hv) | <= -40 | dBc | 8 corners | met |
| pole | Each integrator's fitted parasitic pole | 2415 (xf_hi_cold_hv gm1) | 3886 / 4276 | 11059 (xs_lo_hot_lv gm2) | >= 200 | MHz | 16 figures: 8 corners x gm1 and gm2; typ: tt gm1 / gm2 | met |
| ring | Ringing left 3 us after a 20 mV differential input step, of its first peak | 1.8e-07 (xs_lo_hot_lv) | 6.6e-07 | 2.5e-06 (xf_hi_hot_lv) | <= 1 | % | 8 corners | met |
| startup | Bias start-up after the supply reaches 1.62 V on a 100 us ramp (schematic) | 0 (tt ramp) | 0 / 0.6945 | 0.82 (xf_hi_hot_lv step from zero) | <= 2 | us | 16 figures: 8 corners x ramp and step from zero; typ: tt ramp / step from zero | met |
| idd | Supply current, idle, typical at 27 C | 326.6 (tt) | 326.6 | 326.6 (tt) | <= 600 | uA | 1 corner | met |
| fc_mismatch | Centre frequency under mismatch, trimmed per sample | 9.941 (tt sample 15) | 10.09 (mean) | 10.22 (tt sample 2) | 9.5..10.5 | MHz | 16 mismatch samples at tt (fixed seeds), each trimmed | met |
| q_mismatch | Quality factor under mismatch | 4.924 (tt sample 5) | 4.971 (mean) | 5.01 (tt sample 12) | 4..6 |  | 16 mismatch samples at tt (fixed seeds), each trimmed | met |
| gain_mismatch | Peak bandpass gain under mismatch | -0.04086 (tt sample 5) | 0.03982 (mean) | 0.1012 (tt sample 11) | -1.5..1.5 | dB | 16 mismatch samples at tt (fixed seeds), each trimmed | met |
| function_tt | Whole IP from power-up: 10 MHz tone over a 25 MHz tone, output ratio of gains | 20.48 (tt) | 20.48 | 20.48 (tt) | >= 16 | dB | 1 corner | met |
| function | Whole IP from power-up: 10 MHz tone over a 25 MHz tone, at every corner | 19.9 (xs_lo_hot_lv) | 20.48 | 20.59 (ss_cold) | >= 16 | dB | 8 corners | met |
| cmfb_pm | Phase margin of each common-mode feedback loop | 62.41 (ss_cold lp loop) | 73.77 / 69.6 | 77.97 (xf_hi_hot_lv bp loop) | >= 45 | deg | 16 figures: 8 corners x bp loop and lp loop; typ: tt bp loop / lp loop | met |
| model_fc | Real-number model against transistors: centre frequency | 0.0773 (xs_lo_hot_lv) | 0.0907 | 0.1052 (xf_hi_cold_hv) | <= 5 | % | 8 corners | met |
| model_q | Real-number model against transistors: Q | 0.3609 (xf_hi_hot_lv) | 0.4488 | 0.4488 (tt) | <= 5 | % | 8 corners | met |
| cal_bench | Calibration logic's self-checking bench around the real-number model: failed checks | - | - | - | <= 0 |  | not measured | open (pending): there is no [[bench]] named cal_logic yet |
| cal_reset | Reset test in Icarus, RTL and routed netlist: outputs unknown after reset | - | - | - | <= 0 |  | not measured | open (pending): there is no [[bench]] named cal_reset yet |
| cal_route | Calibration logic through the kit's stock OpenROAD flow: routing DRC and antenna violations | - | - | - | <= 0 |  | not measured | open (pending): there is no [[bench]] named cal_flow yet |
| cal_setup | Worst setup slack of the routed calibration logic at the slow and fast corners, 5 % derate | - | - | - | >= 0 | ns | not measured | open (pending): there is no [[bench]] named cal_flow yet |
| cal_hold | Worst hold slack of the routed calibration logic at the slow and fast corners, 5 % derate | - | - | - | >= 0 | ns | not measured | open (pending): there is no [[bench]] named cal_flow yet |
| fc_drift (stretch) | Centre frequency drift from 27 C at one fixed trim code | 0 (tt 1.62 V) | 0 / 0 | 2.037 (xf_hi_hot_lv 1.98 V) | <= 3 | % | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | stretch, met |
| noise (stretch) | Output noise 5 to 15 MHz, rms, from .noise on the schematic | 259.7 (ff_cold) | 318.5 | 378.1 (xf_hi_hot_lv) | <= 300 | uV | 8 corners | stretch, **missed** |
| fc_load | Centre frequency at 0.18 and 0.22 pF a side, code found at 0.2 pF and held | 9.739 (ss_hot 0.22 pF) | 9.965 / 9.922 | 10.29 (xf_hi_cold_hv 0.18 pF) | 9.5..10.5 | MHz | 16 figures: 8 corners x 0.18 pF and 0.22 pF; typ: tt 0.18 pF / 0.22 pF | met |
| cm_start_ramp | bp and lp common modes 2 us after vdd reaches 1.62 V on the 100 us ramp, from their final values | 0.004 (xs_lo_hot_lv) | 0.759 | 2.905 (ff_hot) | <= 20 | mV | 8 corners | met |
| cm_start_fast | bp and lp common modes 2 us after vdd reaches 1.62 V on the 1 us ramp, from their final values | 75.2 (xs_lo_hot_lv) | 178.8 | 919.5 (xf_hi_cold_hv) | <= 20 | mV | 8 corners | open (pending): 919.464 mV (at most 20) at xf_hi_cold_hv; 8 values from 75.203 to 919.46, 8 outside |
| out_cm | Output common mode, DC, trimmed | 0.9707 (ss_cold 1.62 V) | 0.9754 / 0.9787 | 0.9809 (ff_hot 1.98 V) | 0.95..1.05 | V | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| im3_mismatch | Two-tone IM3 under mismatch at ff, R and C high, -40 C, 1.98 V | -44.35 (xf_hi_cold_hv sample 10) | -43.81 (mean) | -43.31 (xf_hi_cold_hv sample 14) | <= -40 | dBc | 16 mismatch samples at xf_hi_cold_hv (fixed seeds), each trimmed | met |
| iref_mismatch | Bias reference current under mismatch, sigma over mean, same samples | 5.819 uA (xf_hi_cold_hv sample 3) | 6.06 (mean) uA | 6.337 uA (xf_hi_cold_hv sample 5) | sigma/mean: <= 0.033 |  | 16 mismatch samples at xf_hi_cold_hv (fixed seeds), each trimmed; sigma/mean = 0.02364 | met |

## 3. Loop stability: Routh-Hurwitz margin per corner

With a lag pole p in each integrator and ideal integrators otherwise, the loop's fourth-order polynomial is stable only for p > p_min = wn (4Q - 1/Q)/2, 99 MHz at 10 MHz and Q = 5. The pole testbench fits each integrator's gain, lag pole and lead in its place in the extracted core; the margin is the report's pole runs' figure (rh_margin): model/routh.py's Routh-Hurwitz test on the loop with those fitted figures, p over the p at which the loop turns unstable with both poles scaled together. The least lag pole is 2415 MHz (xf_hi_cold_hv gm1), 24.4 times the bound.

| corner | lag pole p (MHz, gm1, gm2) | rh_margin | least margin |
|---|---|---|---|
| tt | 3886, 4276 | 42.4 | 42.4 |
| ss_hot | 4538, 4253 | 48.1 | 48.1 |
| ss_cold | 2993, 2879 | 30.3 | 30.3 |
| ff_hot | 5786, 5701 | 60.5 | 60.5 |
| ff_cold | 3620, 3603 | 36.1 | 36.1 |
| xs_lo_hot_lv | 10424, 11059 | 117.5 | 117.5 |
| xf_hi_cold_hv | 2415, 2636 | 25.1 | 25.1 |
| xf_hi_hot_lv | 3171, 3582 | 36.0 | 36.0 |

## 4. Curves

### Bandpass response at each corner, trimmed

![Bandpass response at each corner, trimmed](datasheet/bp_response.png)

|v(outp,outn)| over the 1 V differential source (1 kOhm a side, 0.2 pF a side on the output), 3..40 MHz, each corner at its own trim code (found at 27 C, 1.8 V) and its own supply and temperature. Dashed: the fc window 9.5..10.5 MHz and the peak gain limits -1.5..1.5 dB. Read off the curves by scripts/datasheet.py (as bp_ac.inc takes them): tt fc 9.94 MHz, Q 4.98, peak +0.03 dB; ss_hot fc 9.76 MHz, Q 4.82, peak -0.32 dB; ss_cold fc 9.97 MHz, Q 5.07, peak +0.00 dB; ff_hot fc 9.97 MHz, Q 4.88, peak -0.02 dB; ff_cold fc 10.20 MHz, Q 5.09, peak +0.29 dB; xs_lo_hot_lv fc 9.97 MHz, Q 4.66, peak -0.60 dB; xf_hi_cold_hv fc 10.26 MHz, Q 5.14, peak +0.31 dB; xf_hi_hot_lv fc 9.98 MHz, Q 4.86, peak -0.10 dB. Transistors: extracted core (Magic, C only) + bias schematic; run `signoff sim signoff/emmtone.toml bp_curve --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, 2026-12-24 18:07 UTC.

### Centre frequency, Q, peak gain and IM3 against corner

![Centre frequency, Q, peak gain and IM3 against corner](datasheet/corners.png)

The report's figures at each corner: fc, Q and gain at 1.62 and 1.98 V (the rows' two supplies), IM3 at the corner's own supply, each at the corner's trim code. Dashed: the rows' limits. Transistors: extracted core (Magic, C only) + bias schematic; run `signoff run signoff/emmtone.toml`, 2026-12-24 18:15 UTC.

### Centre frequency against temperature, one held code, tt

![Centre frequency against temperature, one held code, tt](datasheet/fc_vs_temp.png)

tt process, code 17 found by the trim search at 27 C and 1.8 V, held; the testbench then sets the temperature and supply of each point (the script checks the trim search's report of both in each run's log). The change from 27 C is signed: fc rises cold and falls hot. Dashed: the fc window. Transistors: extracted core (Magic, C only) + bias schematic; run `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at temp=-40,-9,27,56,85 --at vdd=1.62,1.8,1.98`, 2026-12-24 18:17 UTC.

| vdd (V) | temp (C) | fc (MHz) | fc change from 27 C (%, signed) | Q | gain (dB) |
|---|---|---|---|---|---|
| 1.62 | -40 | 9.958 | +0.34 | 5.039 | 0.09 |
| 1.62 | -9 | 9.970 | +0.46 | 4.980 | 0.01 |
| 1.62 | 27 | 9.924 | +0.00 | 4.910 | -0.09 |
| 1.62 | 56 | 9.852 | -0.73 | 4.854 | -0.18 |
| 1.62 | 85 | 9.749 | -1.77 | 4.789 | -0.28 |
| 1.8 | -40 | 9.979 | +0.36 | 5.084 | 0.17 |
| 1.8 | -9 | 9.989 | +0.46 | 5.033 | 0.11 |
| 1.8 | 27 | 9.943 | +0.00 | 4.979 | 0.03 |
| 1.8 | 56 | 9.868 | -0.75 | 4.929 | -0.04 |
| 1.8 | 85 | 9.762 | -1.83 | 4.875 | -0.12 |
| 1.98 | -40 | 9.999 | +0.41 | 5.113 | 0.22 |
| 1.98 | -9 | 10.005 | +0.47 | 5.070 | 0.17 |
| 1.98 | 27 | 9.958 | +0.00 | 5.019 | 0.11 |
| 1.98 | 56 | 9.882 | -0.76 | 4.974 | 0.04 |
| 1.98 | 85 | 9.778 | -1.82 | 4.927 | -0.03 |

### Centre frequency, Q and peak gain against supply, tt

![Centre frequency, Q and peak gain against supply, tt](datasheet/q_gain_vs_vdd.png)

tt, 27 C, code 17 (found at 1.8 V), supply swept. Dashed: the rows' limits. Transistors: extracted core (Magic, C only) + bias schematic; run `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at vdd=1.62,1.71,1.8,1.89,1.98`, 2026-12-24 18:18 UTC.

| vdd (V) | fc (MHz) | Q | gain (dB) |
|---|---|---|---|
| 1.62 | 9.924 | 4.910 | -0.09 |
| 1.71 | 9.935 | 4.949 | -0.02 |
| 1.8 | 9.943 | 4.979 | 0.03 |
| 1.89 | 9.951 | 5.002 | 0.07 |
| 1.98 | 9.958 | 5.019 | 0.11 |

### IM3 against tone level (real-number model)

![IM3 against tone level (real-number model)](datasheet/im3_vs_level.png)

Real-number model at tt (model/emmtone_filter.sv in Icarus), its parameters fitted by the model testbench on the extracted core (signoff sim signoff/emmtone.toml model im3 --corner tt, at 1fafc25 on 2026-12-24); two tones at 9.8 and 10.2 MHz, IM3 over 3..8 us as the im3 testbench measures it. The square: the transistors' figure at 25 mV (im3 testbench, tt, extracted core). Made by `make model-records` (model/records.py); doc/model-records.md has the table.

### Supply current at every corner

Idle supply current of the whole IP, settled after the 100 us supply ramp, inputs at their 1.0 V common mode (startup testbench, code 0). The specification's row (idd, at most 600 uA) is at tt and 27 C alone; the other corners are given here. Maximum: 525 uA at xs_lo_hot_lv. Under mismatch at tt, 8 fixed-seed samples: 321.2..332.3 uA (run `signoff sim signoff/emmtone.toml startup --corner tt --samples 8`, 2026-12-24 18:12 UTC). Transistors: extracted core (Magic, C only) + bias schematic; run `signoff run signoff/emmtone.toml`, 2026-12-24 18:15 UTC.

| corner | idd (uA) |
|---|---|
| tt | 326.6 |
| ss_hot | 307.0 |
| ss_cold | 203.9 |
| ff_hot | 511.8 |
| ff_cold | 324.2 |
| xs_lo_hot_lv | **524.6** (max) |
| xf_hi_cold_hv | 203.4 |
| xf_hi_hot_lv | 297.4 |

### Supply rejection at 10 MHz, tt

Gain from a small signal on vdd to the output at 10 MHz, at the trimmed code, inputs held at their DC level (psrr testbench): to the output's common mode -6.8..-6.4 dB, to its differential voltage -46.6..-33.2 dB over 8 fixed-seed mismatch samples (the differential part comes from mismatch alone: a nominal circuit gives none). The common-mode loops' bandwidth (a few MHz) is below 10 MHz, so the output common mode follows about half the supply's ripple there; the detector must reject it as common mode. Transistors: extracted core (Magic, C only) + bias schematic; run `signoff sim signoff/emmtone.toml psrr --corner tt --samples 8`, 2026-12-24 18:14 UTC.

### Layout of the core

![Layout of the core](emmtone_core_layout.png)

The drawn core (layout/emmtone_core.tcl, `make layout`), rendered by scripts/layout_png.py; not a simulation. Its matching: doc/layout.md.

## 5. What was not simulated, and open items

- The bias (emmtone_bias) is not drawn: it is simulated from its schematic, with
  estimated wire loads of 20 fF on nb and vcm (spice/emmtone.spice). The start-up row
  is on the schematic bias, as the specification asks.
- The core's extraction is capacitance only: no wire resistance, no inductance. Magic
  gives resistor bodies no wiring capacitance (doc/layout.md).
- Density and antenna rules are not run on the drawn core; its DRC and LVS proper are
  the separate configuration signoff/emmtone_core.toml, not part of the runs above.
- Noise is from .noise (small signal, at the trimmed code): no transient noise, no
  flicker corner check beyond the PDK's models. The stretch noise row is missed.
- Input common mode other than 1.0 V (the +-50 mV of the operating conditions), source
  resistance other than 1 kOhm, and output loads other than 0.2 pF (except the fc_load
  row, at 0.18 and 0.22 pF) are not simulated.
- Mismatch: 16 fixed-seed samples at tt for fc, Q and gain; 16 at xf_hi_cold_hv for IM3
  and the bias reference current; 8 at tt for the supply current and the supply
  rejection (section 4); none for the poles or the CMFB margins.
- Supply rejection is simulated at tt alone, at 10 MHz (section 4). Substrate rejection,
  common-mode rejection, ESD, the package, ageing and any input beyond 50 mVpp a tone
  are not simulated on transistors. IM3 against level
  comes from the real-number model (section 4), checked against the transistors at 25 mV.
- The temperature and supply curves are at tt alone; the corners cover the extremes.

Open items (signoff/pending, as this page was made): rows not met or not built yet, and the plan's targets that no row judges.

| item | what is open |
|---|---|
| noise-stretch | stretch row noise, printed by signoff and gating nothing, missed: 378 uV rms over 5..15 MHz at xf_hi_hot_lv, 260..378 uV over the corners, 318 uV at tt (noise testbench, signoff run, extracted core, with the H6/H8 bias), above 300 uV; one recorded attempt (doc/design-notes.md, noise 1): every OTA and both banks at twice the size on the schematic gave 430 uV at ss_hot (375 uV unchanged) and 582 uA at tt, so it was not taken |
| review-F5-temperature | the plan's +-0.8 % share of fc for -40..85 C is not met: drift 0.21..2.04 % from 27 C at one code, worst xf_hi_hot_lv (tune testbench, signoff run, extracted core), after one recorded attempt (doc/design-notes.md, emmtone_bias 3); the fc row and the 3 % stretch row are met |
| review-trim-centre | the trim range is no longer centred: with the CMFB's bypass and sense MIMs cut to 6 x 6 and 28 x 28 um (H2, H7) each node carries 0.5 pF a side less untrimmed C, and the search picks codes 9 (xf) .. 28 (xs_lo_hot_lv) of 0..31 (tt 17, ss 10, ff 27), 4 higher than before, and xs_lo_hot_lv's mismatch samples reached code 30 (tune testbench, extracted core; doc/design-notes.md, emmtone_cmfb 4); the rows hold; the capbank's C0 +0.5 pF a side re-centres it, not made in this pass |
| review-F1-slew | the plan's slew ratio I_max/gm >= 0.3 V at ss_cold is missed by 20 mV: 0.280 V (0.278 V at xf_hi_cold_hv, 0.389 V at tt; ota_im3 testbench, make review, schematic leaves, with the H6 bias); the two-tone peak it guards is 54 mV; not worked on in this pass |
| review-F4-rc | the plan's capbank R C <= 0.1 ns is missed at ss_hot: 0.097..0.102 ns over the 32 codes (0.061..0.064 ns at tt; capbank_rc testbench, make review, schematic leaf); the lead stays code-independent within 4.6 %; a wider unit switch is the fix, not made in this pass |
| emmtone:spec:cm_start_fast | project row missed after two rounds of recorded attempts (doc/design-notes.md, emmtone_bias 6 and 7): on the 1 us supply ramp both common modes are 75 (xs_lo_hot_lv) .. 919 mV (xf_hi_cold_hv) from their final values 2 us after vdd passes 1.62 V, 179 mV at tt (function testbench, signoff run, extracted core; limit 20 mV; the 100 us ramp's row cm_start_ramp is met, 0.004..2.91 mV); cause: the common-mode reference's start-up pulls gb past its operating point while it waits for the slow vcm node (443 kOhm x 3.6 pF), vcm overshoots to about 1.7 V and holds both CM loops at the rail until it returns; the closest attempt (a compensated, replica-released reference, 50.7 uA in the bias against today's 40.0 uA, vcm sigma 15.0 against 11.3 mV) met 7 of 8 corners and gave 30.5 mV at xf_hi_cold_hv, so it was not taken |
| emmtone:spec:cal_bench | not built yet: the calibration logic (rtl/emmtone_cal.sv) and its testbench around the real-number model are the calibration's part 2 |
| emmtone:spec:cal_reset | not built yet: the calibration logic's reset test in Icarus (RTL and routed netlist), calibration part 2 |
| emmtone:spec:cal_route | not built yet: the calibration logic through the OpenROAD flow, calibration part 2 |
| emmtone:spec:cal_setup | not built yet: the routed calibration logic's setup slack, calibration part 2 |
| emmtone:spec:cal_hold | not built yet: the routed calibration logic's hold slack, calibration part 2 |
| cell-emmtone_negm | not built yet: the filter as an oscillator, the switched negative-gm pair on bp (calibration part 1) |
| cell-emmtone_cmp | not built yet: the comparator that squares the oscillation for the counter (calibration part 1) |
| cell-fine-bits | not built yet: the capacitor banks' two fine bits under the calibration's control (calibration part 1) |
| cell-emmtone_cal | not built yet: the calibration logic in SystemVerilog (rtl/) and its OpenROAD flow (calibration part 2) |
| fault-cal-logic | not built yet: the planted fault in the calibration logic (calibration part 2) |
| cell-emmtone-macro | not built yet: the whole macro drawn (bias, logic and core in one cell), power-down pin, LEF, Verilog stub and symbol |
