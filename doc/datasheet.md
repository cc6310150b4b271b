# emmtone datasheet: 10 MHz, Q = 5 gm-C bandpass filter, SKY130, 1.8 V

Generated: `make datasheet` made this page and its plots with scripts/datasheet.py (edit the script, not the page) from these runs:

- `signoff run signoff/emmtone.toml`, report of 2026-12-24 05:41 UTC, verdict **SIGNOFF PASS**; the report's input hashes match the sources. It gives the characteristics table, the Routh-Hurwitz margins and the corner plot.
- `signoff sim signoff/emmtone.toml bp_curve --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, 2026-12-24 05:49 UTC.
- `signoff sim signoff/emmtone.toml trim_table --corner tt`, 2026-12-24 05:50 UTC.
- `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at temp=-40,-9,27,56,85 --at vdd=1.62,1.8,1.98`, 2026-12-24 05:54 UTC.
- `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at vdd=1.62,1.71,1.8,1.89,1.98`, 2026-12-24 05:55 UTC.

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
| outp, outn | analog output | the bp integrating node itself, CM 1.0 V (vcm); its load is part of C1 (below) |
| trim0..trim4 | static digital input | capacitor trim code 0..31, trim4 the MSB, each tied to vdd or vss |

### Operating conditions

| condition | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V | |
| temperature | -40 | 27 | 85 | C | the devices' (simulation) temperature |
| input common mode | 0.95 | 1.0 | 1.05 | V | the benches run at 1.0 V only |
| input level, each tone | | | 50 | mVpp diff | the IM3 row's level |
| source resistance, a side | | 1 | 1 | kOhm | the benches run at 1 kOhm |
| output load, a side | 0.18 | 0.20 | 0.22 | pF | the detector's input capacitance; a lighter detector is made up to 0.2 pF by a fixed MIM |
| trim pins | | | | | static: tied to vdd or vss, never switched in operation |

### Trim

At test, at 27 C and 1.8 V, the code is chosen once per part as the code whose centre frequency sqrt(f1 f2) (f1, f2 the -3 dB edges) lies nearest 10.08 MHz, and the pins are then tied and held over supply and temperature. The target is 0.8 % above 10 MHz because at one code fc falls further from 27 to 85 C than it rises from 27 to -40 C (benches/trim_search.inc gives the reason); the high target centres that drift in the window. In the temperature run of section 4 (tt, code 13, 1.8 V) fc moves -1.90 % to 85 C and +0.68 % to -40 C. Every bench of a trimmed filter runs this search first, at the corner's process, then measures at the corner's supply and temperature.

Codes the search chose in the report's tune runs: tt 13, ss_hot 6, ss_cold 6, ff_hot 22, ff_cold 22, xs_lo_hot_lv 26, xf_hi_cold_hv 5, xf_hi_hot_lv 5.

Code against centre frequency, Q and peak gain at tt, 27 C, 1.8 V (run `signoff sim signoff/emmtone.toml trim_table --corner tt`); **bold**: the code chosen at tt.

| code | fc (MHz) | Q | gain (dB) | code | fc (MHz) | Q | gain (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 16.281 | 5.136 | 0.132 | 16 | 9.120 | 4.990 | 0.079 |
| 1 | 15.513 | 5.116 | 0.119 | 17 | 8.876 | 4.987 | 0.081 |
| 2 | 14.818 | 5.099 | 0.109 | 18 | 8.645 | 4.981 | 0.079 |
| 3 | 14.182 | 5.083 | 0.100 | 19 | 8.426 | 4.982 | 0.084 |
| 4 | 13.599 | 5.072 | 0.095 | 20 | 8.218 | 4.978 | 0.084 |
| 5 | 13.063 | 5.060 | 0.090 | 21 | 8.021 | 4.974 | 0.083 |
| 6 | 12.569 | 5.047 | 0.085 | 22 | 7.833 | 4.973 | 0.086 |
| 7 | 12.112 | 5.041 | 0.084 | 23 | 7.654 | 4.971 | 0.087 |
| 8 | 11.688 | 5.031 | 0.081 | 24 | 7.489 | 4.969 | 0.088 |
| 9 | 11.287 | 5.023 | 0.079 | 25 | 7.323 | 4.968 | 0.091 |
| 10 | 10.915 | 5.018 | 0.079 | 26 | 7.166 | 4.967 | 0.094 |
| 11 | 10.566 | 5.012 | 0.078 | 27 | 7.015 | 4.966 | 0.095 |
| 12 | 10.239 | 5.006 | 0.078 | 28 | 6.870 | 4.963 | 0.095 |
| **13** | **9.932** | 4.999 | 0.075 | 29 | 6.731 | 4.963 | 0.099 |
| 14 | 9.644 | 4.995 | 0.077 | 30 | 6.599 | 4.961 | 0.099 |
| 15 | 9.373 | 4.991 | 0.076 | 31 | 6.471 | 4.961 | 0.101 |

A code step lowers fc by 5.0 % (code 0 to 1) to 2.0 % (code 30 to 31) at tt.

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
| fc | Centre frequency, trim code chosen per process corner at 27 C and 1.8 V, then held | 9.694 (xf_hi_hot_lv 1.62 V) | 9.913 / 9.949 | 10.31 (ss_cold 1.98 V) | 9.5..10.5 | MHz | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| q | Quality factor, no Q trim | 4.53 (xs_lo_hot_lv 1.62 V) | 4.938 / 5.039 | 5.182 (xf_hi_cold_hv 1.98 V) | 4..6 |  | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| gain | Peak bandpass gain | -0.7371 (xs_lo_hot_lv 1.62 V) | -0.03607 / 0.1451 | 0.384 (xf_hi_cold_hv 1.98 V) | -1.5..1.5 | dB | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| im3 | Two-tone IM3, 9.8 and 10.2 MHz, 50 mVpp differential each | -65.47 (xs_lo_hot_lv) | -53.6 | -43.37 (xf_hi_cold_hv) | <= -40 | dBc | 8 corners | met |
| pole | Each integrator's fitted parasitic pole | 2294 (xf_hi_cold_hv gm1) | 3913 / 4419 | 9314 (xs_lo_hot_lv gm1) | >= 200 | MHz | 16 figures: 8 corners x gm1 and gm2; typ: tt gm1 / gm2 | met |
| ring | Ringing left 3 us after a 20 mV differential input step, of its first peak | 3.1e-07 (ss_hot) | 8.1e-07 | 3.3e-06 (xf_hi_hot_lv) | <= 1 | % | 8 corners | met |
| startup | Bias start-up after the supply reaches 1.62 V on a 100 us ramp (schematic) | 0 (tt ramp) | 0 / 0.7734 | 0.9447 (xf_hi_hot_lv step from zero) | <= 2 | us | 16 figures: 8 corners x ramp and step from zero; typ: tt ramp / step from zero | met |
| idd | Supply current, idle, typical at 27 C | 324.2 (tt) | 324.2 | 324.2 (tt) | <= 600 | uA | 1 corner | met |
| fc_mismatch | Centre frequency under mismatch, trimmed per sample | 10.01 (tt sample 13) | 10.12 (mean) | 10.24 (tt sample 3) | 9.5..10.5 | MHz | 16 mismatch samples at tt (fixed seeds), each trimmed | met |
| q_mismatch | Quality factor under mismatch | 4.942 (tt sample 15) | 5.002 (mean) | 5.059 (tt sample 6) | 4..6 |  | 16 mismatch samples at tt (fixed seeds), each trimmed | met |
| gain_mismatch | Peak bandpass gain under mismatch | 0.04026 (tt sample 11) | 0.07865 (mean) | 0.1314 (tt sample 12) | -1.5..1.5 | dB | 16 mismatch samples at tt (fixed seeds), each trimmed | met |
| function_tt | Whole IP from power-up: 10 MHz tone over a 25 MHz tone, output ratio of gains | 20.5 (tt) | 20.5 | 20.5 (tt) | >= 16 | dB | 1 corner | met |
| function | Whole IP from power-up: 10 MHz tone over a 25 MHz tone, at every corner | 19.79 (xs_lo_hot_lv) | 20.5 | 20.73 (xf_hi_cold_hv) | >= 16 | dB | 8 corners | met |
| cmfb_pm | Phase margin of each common-mode feedback loop | 70.71 (ff_hot bp loop) | 71.57 / 71.69 | 74.61 (xs_lo_hot_lv lp loop) | >= 45 | deg | 16 figures: 8 corners x bp loop and lp loop; typ: tt bp loop / lp loop | met |
| model_fc | Real-number model against transistors: centre frequency | 0.0563 (ss_hot) | 0.0919 | 0.169 (xf_hi_hot_lv) | <= 5 | % | 8 corners | met |
| model_q | Real-number model against transistors: Q | 0.2881 (xf_hi_hot_lv) | 0.4605 | 0.4605 (tt) | <= 5 | % | 8 corners | met |
| fc_drift (stretch) | Centre frequency drift from 27 C at one fixed trim code | 0 (tt 1.62 V) | 0 / 0 | 2.126 (xf_hi_hot_lv 1.62 V) | <= 3 | % | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | stretch, met |
| noise (stretch) | Output noise 5 to 15 MHz, rms, from .noise on the schematic | 258.3 (ff_cold) | 319 | 373.3 (ss_hot) | <= 300 | uV | 8 corners | stretch, **missed** |
| fc_load | Centre frequency at 0.18 and 0.22 pF a side, code found at 0.2 pF and held | 9.67 (xf_hi_hot_lv 0.22 pF) | 9.953 / 9.911 | 10.29 (ss_cold 0.18 pF) | 9.5..10.5 | MHz | 16 figures: 8 corners x 0.18 pF and 0.22 pF; typ: tt 0.18 pF / 0.22 pF | met |

## 3. Loop stability: Routh-Hurwitz margin per corner

With a lag pole p in each integrator and ideal integrators otherwise, the loop's fourth-order polynomial is stable only for p > p_min = wn (4Q - 1/Q)/2, 99 MHz at 10 MHz and Q = 5. The pole bench fits each integrator's gain, lag pole and lead in its place in the extracted core; the margin is the report's pole runs' figure (rh_margin): model/routh.py's Routh-Hurwitz test on the loop with those fitted figures, p over the p at which the loop turns unstable with both poles scaled together. The least lag pole is 2294 MHz (xf_hi_cold_hv gm1), 23.2 times the bound.

| corner | lag pole p (MHz, gm1, gm2) | rh_margin | least margin |
|---|---|---|---|
| tt | 3913, 4419 | 43.1 | 43.1 |
| ss_hot | 5686, 5189 | 57.8 | 57.8 |
| ss_cold | 3513, 3331 | 34.2 | 34.2 |
| ff_hot | 4782, 4430 | 48.3 | 48.3 |
| ff_cold | 3393, 3225 | 32.9 | 32.9 |
| xs_lo_hot_lv | 9314, 8215 | 100.9 | 100.9 |
| xf_hi_cold_hv | 2294, 2467 | 24.1 | 24.1 |
| xf_hi_hot_lv | 3058, 3384 | 34.9 | 34.9 |

## 4. Curves

### Bandpass response at each corner, trimmed

![Bandpass response at each corner, trimmed](datasheet/bp_response.png)

|v(outp,outn)| over the 1 V differential source (1 kOhm a side, 0.2 pF a side on the output), 3..40 MHz, each corner at its own trim code (found at 27 C, 1.8 V) and its own supply and temperature. Dashed: the fc window 9.5..10.5 MHz and the peak gain limits -1.5..1.5 dB. Read off the curves by scripts/datasheet.py (as bp_ac.inc takes them): tt fc 9.93 MHz, Q 5.00, peak +0.08 dB; ss_hot fc 10.01 MHz, Q 4.82, peak -0.29 dB; ss_cold fc 10.26 MHz, Q 5.07, peak +0.06 dB; ff_hot fc 9.93 MHz, Q 4.94, peak +0.05 dB; ff_cold fc 10.20 MHz, Q 5.12, peak +0.32 dB; xs_lo_hot_lv fc 9.78 MHz, Q 4.53, peak -0.74 dB; xf_hi_cold_hv fc 10.02 MHz, Q 5.18, peak +0.38 dB; xf_hi_hot_lv fc 9.69 MHz, Q 4.94, peak +0.03 dB. Transistors: extracted core (Magic, C only) + bias schematic; run `signoff sim signoff/emmtone.toml bp_curve --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, 2026-12-24 05:49 UTC.

### Centre frequency, Q, peak gain and IM3 against corner

![Centre frequency, Q, peak gain and IM3 against corner](datasheet/corners.png)

The report's figures at each corner: fc, Q and gain at 1.62 and 1.98 V (the rows' two supplies), IM3 at the corner's own supply, each at the corner's trim code. Dashed: the rows' limits. Transistors: extracted core (Magic, C only) + bias schematic; run `signoff run signoff/emmtone.toml`, 2026-12-24 05:41 UTC.

### Centre frequency against temperature, one held code, tt

![Centre frequency against temperature, one held code, tt](datasheet/fc_vs_temp.png)

tt process, code 13 found by the trim search at 27 C and 1.8 V, held; the bench then sets the temperature and supply of each point (the script checks the trim search's report of both in each run's log). Dashed: the fc window. Transistors: extracted core (Magic, C only) + bias schematic; run `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at temp=-40,-9,27,56,85 --at vdd=1.62,1.8,1.98`, 2026-12-24 05:54 UTC.

| vdd (V) | temp (C) | fc (MHz) | drift from 27 C (%) | Q | gain (dB) |
|---|---|---|---|---|---|
| 1.62 | -40 | 9.976 | 0.64 | 5.055 | 0.13 |
| 1.62 | -9 | 9.971 | 0.59 | 5.002 | 0.06 |
| 1.62 | 27 | 9.913 | 0.00 | 4.938 | -0.04 |
| 1.62 | 56 | 9.832 | 0.82 | 4.883 | -0.12 |
| 1.62 | 85 | 9.726 | 1.88 | 4.823 | -0.22 |
| 1.8 | -40 | 10.000 | 0.68 | 5.100 | 0.21 |
| 1.8 | -9 | 9.992 | 0.61 | 5.052 | 0.15 |
| 1.8 | 27 | 9.932 | 0.00 | 4.999 | 0.08 |
| 1.8 | 56 | 9.850 | 0.83 | 4.956 | 0.01 |
| 1.8 | 85 | 9.743 | 1.90 | 4.906 | -0.07 |
| 1.98 | -40 | 10.021 | 0.73 | 5.129 | 0.26 |
| 1.98 | -9 | 10.011 | 0.63 | 5.088 | 0.21 |
| 1.98 | 27 | 9.949 | 0.00 | 5.039 | 0.15 |
| 1.98 | 56 | 9.865 | 0.84 | 4.997 | 0.08 |
| 1.98 | 85 | 9.758 | 1.92 | 4.951 | 0.02 |

### Centre frequency, Q and peak gain against supply, tt

![Centre frequency, Q and peak gain against supply, tt](datasheet/q_gain_vs_vdd.png)

tt, 27 C, code 13 (found at 1.8 V), supply swept. Dashed: the rows' limits. Transistors: extracted core (Magic, C only) + bias schematic; run `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at vdd=1.62,1.71,1.8,1.89,1.98`, 2026-12-24 05:55 UTC.

| vdd (V) | fc (MHz) | Q | gain (dB) |
|---|---|---|---|
| 1.62 | 9.913 | 4.938 | -0.04 |
| 1.71 | 9.922 | 4.974 | 0.03 |
| 1.8 | 9.932 | 4.999 | 0.08 |
| 1.89 | 9.940 | 5.021 | 0.11 |
| 1.98 | 9.949 | 5.039 | 0.15 |

### IM3 against tone level (real-number model)

![IM3 against tone level (real-number model)](datasheet/im3_vs_level.png)

Real-number model at tt (model/emmtone_filter.sv in Icarus), its parameters fitted by the model bench on the extracted core (signoff sim signoff/emmtone.toml model im3 --corner tt, at fa37f59 on 2026-12-24); two tones at 9.8 and 10.2 MHz, IM3 over 3..8 us as the im3 bench measures it. The square: the transistors' figure at 25 mV (im3 bench, tt, extracted core). Made by `make model-records` (model/records.py); doc/model-records.md has the table.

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
- Mismatch: 16 fixed-seed samples at tt for fc, Q and gain only; none at the other
  corners, none for IM3, the poles or the CMFB margins.
- Supply and substrate rejection, common-mode rejection, ESD, the package, ageing and
  any input beyond 50 mVpp a tone are not simulated on transistors. IM3 against level
  comes from the real-number model (section 4), checked against the transistors at 25 mV.
- The temperature and supply curves are at tt alone; the corners cover the extremes.

Open items (signoff/pending, as this page was made): a stretch row missed and the plan's targets that no row judges.

| item | what is open |
|---|---|
| noise-stretch | stretch row noise, printed by signoff and gating nothing, missed: 373 uV rms over 5..15 MHz at ss_hot, 258..373 uV over the corners (noise bench, signoff run, extracted core), above 300 uV; one recorded attempt (doc/design-notes.md, noise 1): every OTA and both banks at twice the size on the schematic gave 430 uV at ss_hot (375 uV unchanged) and 582 uA at tt, so it was not taken |
| review-F5-temperature | the plan's +-0.8 % share of fc for -40..85 C is not met: drift 0.55..2.13 % from 27 C at one code (tune bench, signoff run, extracted core), after one recorded attempt (doc/design-notes.md, emmtone_bias 3); the fc row and the 3 % stretch row are met |
| review-F2-cm-tail | the bp common mode settles after power-up with a slow tail, no ringing: mean over 3..6 us 0.81..1.04 V over the corners, at tt 0.86 V at 1.5 us and 0.93 V at 6 us, still rising (function bench, signoff run, extracted core; 0.97..1.00 V on the schematic); open, not worked on in this pass (doc/design-notes.md, emmtone_cmfb 3) |
| review-F1-slew | the plan's slew ratio I_max/gm >= 0.3 V at ss_cold is missed by 3 mV: 0.297 V (0.264 V at xf_hi_cold_hv, 0.389 V at tt; ota_im3 bench, make review, schematic leaves); the two-tone peak it guards is 54 mV; not worked on in this pass |
| review-F4-rc | the plan's capbank R C <= 0.1 ns is missed at ss_hot: 0.097..0.102 ns over the 32 codes (0.061..0.064 ns at tt; capbank_rc bench, make review, schematic leaf); the lead stays code-independent within 4.6 %; a wider unit switch is the fix, not made in this pass |
