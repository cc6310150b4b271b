# emmtone datasheet: 10 MHz, Q = 5 gm-C bandpass filter, SKY130, 1.8 V

Generated: `make datasheet` made this page and its plots with scripts/datasheet.py (edit the script, not the page) from these runs:

- `signoff run signoff/emmtone.toml`, report of 2026-12-25 16:02 UTC, verdict **SIGNOFF OPEN**; the report's input hashes match the sources. It gives the characteristics table, the Routh-Hurwitz margins and the corner plot.
- `signoff sim signoff/emmtone.toml bp_curve --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, 2026-12-25 16:04 UTC.
- `signoff sim signoff/emmtone.toml trim_table --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, 2026-12-25 16:07 UTC.
- `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at temp=-40,-9,27,56,85 --at vdd=1.62,1.8,1.98`, 2026-12-25 16:10 UTC.
- `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at vdd=1.62,1.71,1.8,1.89,1.98`, 2026-12-25 16:10 UTC.
- `signoff sim signoff/emmtone.toml startup --corner tt --samples 8`, 2026-12-25 16:08 UTC.
- `signoff sim signoff/emmtone.toml psrr --corner tt --samples 8`, 2026-12-25 16:09 UTC.

Every figure on this page comes from transistors, the drawn core extracted by Magic (capacitance only) with the bias, the negative-gm cell and the comparator from their schematics (the report's run extracted build/layout/emmtone_core.gds and netgen matched it with the core's schematic, circuits match uniquely), except the plot of IM3 against tone level, which comes from the real-number model (its caption names the run), and the model rows, which compare the model with the same transistors. scripts/datasheet.py checks that every run above simulated the same cells, and reads that they are the extraction from each run's cells.spice; signoff's own tables call these runs "schematic" because those cells are.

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

An on-chip calibration against the link's reference clock is being added: its analog
half is built (section 4, calibration mode). With pin cal high the input OTA is off, a
negative-transconductance cell makes the filter oscillate near its own centre frequency
after a charge kick (pin kick), and a comparator on the second integrator's node gives
the oscillation as a 1.8 V CMOS signal (pin osc) for a counter. The calibration logic
that drives cal and kick and sets the code is not built yet; in normal operation cal and
kick are held low.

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

 Calibration mode (cal = 1; normal mode: cal = 0, kick = 0):
   cal --> [emmtone_cal_switch] in the core: gm_in's tails to vss (no input reaches bp)
   cal --> [emmtone_negm] on bp: crossed weak-inversion pair, net damping negative, the
           filter oscillates near its own fc; kick --> its charge kick (Ck onto outp)
   cal --> [emmtone_cmp] on lp: continuous-time comparator, ~5 mV hysteresis --> osc
```

H_bp(s) = (gm_in/C1) s / (s^2 + (gm_q/C1) s + gm1 gm2/(C1 C2)); wn = gm/C, Q = gm/gm_q,
peak gain gm_in/gm_q. The core (four OTAs, two CMFBs, both capacitor banks, the switch on
gm_in's tails) is drawn; the bias, the negative-gm cell and the comparator are not.

### Pins (spice/emmtone.spice)

| pin | kind | function |
|---|---|---|
| vdd | supply | 1.62..1.98 V |
| vss | ground | 0 V, substrate |
| inp, inn | analog input | differential input; CM 1.0 V +- 50 mV, source <= 1 kOhm a side, up to 50 mVpp differential a tone |
| outp, outn | analog output | the bp integrating node itself, CM 0.971..0.981 V over the corners and supplies (row out_cm: ss_cold 1.62 V .. ff_hot 1.98 V), set by vcm; its load is part of C1 (below) |
| trim0..trim4 | static digital input | capacitor trim code 0..31, trim4 the MSB, each tied to vdd or vss; never left floating (a floating pin leaves its unit's switch, and so C1, C2 and fc, undefined) |
| cal | digital input, 1.8 V CMOS | 1: calibration mode (gm_in off, the negative-gm cell and the comparator on, the filter oscillates); 0: normal operation. Driven by the calibration logic (not built yet); held low otherwise, never floating |
| kick | digital input, 1.8 V CMOS | the start kick: its rising edge takes a charge off outp (a MIM switched onto it), whatever the pulse's length; driven for the first 16 clk_ref cycles of a calibration; held low otherwise |
| osc | digital output, 1.8 V CMOS | the comparator's output, high while lp's differential voltage is positive (with about 5 mV of hysteresis); low while cal = 0; drives the logic's synchroniser (about 20 fF) |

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

At test, at 27 C and 1.8 V, the code is chosen once per part as the code whose centre frequency sqrt(f1 f2) (f1, f2 the -3 dB edges) lies nearest 10.08 MHz, and the pins are then tied and held over supply and temperature. The target is 0.8 % above 10 MHz because at one code fc falls further from 27 to 85 C than it rises from 27 to -40 C (benches/trim_search.inc gives the reason); the high target centres that drift in the window. In the temperature run of section 4 (tt, code 15, 1.8 V) fc moves -1.87 % to 85 C and +0.36 % to -40 C. Every testbench of a trimmed filter runs this search first, at the corner's process, then measures at the corner's supply and temperature.

**Deviation from the specification.** The specification asks for a 4-bit binary trim of about 3 % a step. The IP has five trim pins (code 0..31) of 5.7 % (code 0 to 1) to 2.1 % (code 30 to 31) a step at tt: with four bits of 3 % the range did not reach every corner with a code to spare after extraction (design review C2: the slow corner with low R and C ran out of codes at one end and the fast one with high R and C at the other), and a 3 % step would have left half a step of the 5 % window to quantisation alone at the slow corner. A binary capacitor trim has a step that shrinks as the code grows, so the step depends on the corner's code:

| corner | code chosen | step from code - 1 (%) | step to code + 1 (%) |
|---|---|---|---|
| tt | 15 | 3.1 | 3.0 |
| ss_hot | 8 | 4.2 | 4.0 |
| ss_cold | 8 | 4.2 | 4.0 |
| ff_hot | 26 | 2.3 | 2.2 |
| ff_cold | 26 | 2.3 | 2.2 |
| xs_lo_hot_lv | 26 | 2.3 | 2.2 |
| xf_hi_cold_hv | 8 | 4.2 | 4.1 |
| xf_hi_hot_lv | 8 | 4.2 | 4.1 |

Steps at each corner's own supply and temperature, from its trim table (run `signoff sim signoff/emmtone.toml trim_table --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`).

Codes the search chose in the report's tune runs: tt 15, ss_hot 8, ss_cold 8, ff_hot 26, ff_cold 26, xs_lo_hot_lv 26, xf_hi_cold_hv 8, xf_hi_hot_lv 8.

Static mode is tightest at ss_cold 1.98 V: fc 10.31 MHz at code 8, 0.19 MHz inside the row's 9.5..10.5 MHz, the least margin of the report's tune runs. The code holds over supply and temperature, so the drift and the half step that the 27 C search may land off its target add there; the step at that code is in the table above. The calibration's fine bits are the fix planned (design review H3); static mode is not changed.

Code against centre frequency, Q and peak gain at tt, 27 C, 1.8 V (run `signoff sim signoff/emmtone.toml trim_table --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, its tt part); **bold**: the code chosen at tt.

| code | fc (MHz) | Q | gain (dB) | code | fc (MHz) | Q | gain (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 18.667 | 5.375 | -0.113 | 16 | 9.809 | 5.101 | -0.051 |
| 1 | 17.659 | 5.339 | -0.114 | 17 | 9.526 | 5.093 | -0.047 |
| 2 | 16.759 | 5.306 | -0.114 | 18 | 9.261 | 5.088 | -0.041 |
| 3 | 15.947 | 5.281 | -0.110 | 19 | 9.010 | 5.085 | -0.035 |
| 4 | 15.210 | 5.256 | -0.108 | 20 | 8.772 | 5.078 | -0.031 |
| 5 | 14.540 | 5.236 | -0.103 | 21 | 8.547 | 5.073 | -0.026 |
| 6 | 13.929 | 5.213 | -0.103 | 22 | 8.334 | 5.067 | -0.023 |
| 7 | 13.368 | 5.198 | -0.097 | 23 | 8.132 | 5.066 | -0.017 |
| 8 | 12.851 | 5.180 | -0.093 | 24 | 7.945 | 5.062 | -0.012 |
| 9 | 12.367 | 5.170 | -0.085 | 25 | 7.759 | 5.058 | -0.008 |
| 10 | 11.921 | 5.153 | -0.083 | 26 | 7.582 | 5.054 | -0.004 |
| 11 | 11.505 | 5.145 | -0.076 | 27 | 7.413 | 5.051 | -0.000 |
| 12 | 11.117 | 5.134 | -0.071 | 28 | 7.252 | 5.047 | 0.003 |
| 13 | 10.756 | 5.124 | -0.066 | 29 | 7.097 | 5.040 | 0.004 |
| 14 | 10.418 | 5.118 | -0.059 | 30 | 6.950 | 5.041 | 0.011 |
| **15** | **10.102** | 5.109 | -0.055 | 31 | 6.809 | 5.038 | 0.014 |

A code step lowers fc by 5.7 % (code 0 to 1) to 2.1 % (code 30 to 31) at tt.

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
| fc | Centre frequency, trim code chosen per process corner at 27 C and 1.8 V, then held | 9.782 (ff_hot 1.62 V) | 10.08 / 10.12 | 10.31 (ss_cold 1.98 V) | 9.5..10.5 | MHz | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| q | Quality factor, no Q trim | 4.746 (xs_lo_hot_lv 1.62 V) | 5.04 / 5.15 | 5.314 (ss_cold 1.98 V) | 4..6 |  | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| gain | Peak bandpass gain | -0.6929 (xs_lo_hot_lv 1.62 V) | -0.1778 / 0.01695 | 0.2293 (xf_hi_cold_hv 1.98 V) | -1.5..1.5 | dB | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| im3 | Two-tone IM3, 9.8 and 10.2 MHz, 50 mVpp differential each | -61.06 (xs_lo_hot_lv) | -52.28 | -43.64 (xf_hi_cold_hv) | <= -40 | dBc | 8 corners | met |
| pole | Each integrator's fitted parasitic pole | 2645 (xf_hi_cold_hv gm1) | 4742 / 4772 | 19601 (xs_lo_hot_lv gm1) | >= 200 | MHz | 16 figures: 8 corners x gm1 and gm2; typ: tt gm1 / gm2 | met |
| ring | Ringing left 3 us after a 20 mV differential input step, of its first peak | 4.1e-07 (xs_lo_hot_lv) | 7e-07 | 3.1e-06 (xf_hi_hot_lv) | <= 1 | % | 8 corners | met |
| startup | Bias start-up after the supply reaches 1.62 V on a 100 us ramp (schematic) | 0 (tt ramp) | 0 / 0.7027 | 0.8339 (xf_hi_hot_lv step from zero) | <= 2 | us | 16 figures: 8 corners x ramp and step from zero; typ: tt ramp / step from zero | met |
| idd | Supply current, idle, typical at 27 C | 326.7 (tt) | 326.7 | 326.7 (tt) | <= 600 | uA | 1 corner | met |
| fc_mismatch | Centre frequency under mismatch, trimmed per sample | 9.96 (tt sample 6) | 10.1 (mean) | 10.23 (tt sample 12) | 9.5..10.5 | MHz | 16 mismatch samples at tt (fixed seeds), each trimmed | met |
| q_mismatch | Quality factor under mismatch | 5.044 (tt sample 6) | 5.098 (mean) | 5.152 (tt sample 2) | 4..6 |  | 16 mismatch samples at tt (fixed seeds), each trimmed | met |
| gain_mismatch | Peak bandpass gain under mismatch | -0.1369 (tt sample 10) | -0.06932 (mean) | -0.02024 (tt sample 2) | -1.5..1.5 | dB | 16 mismatch samples at tt (fixed seeds), each trimmed | met |
| function_tt | Whole IP from power-up: 10 MHz tone over a 25 MHz tone, output ratio of gains | 20.46 (tt) | 20.46 | 20.46 (tt) | >= 16 | dB | 1 corner | met |
| function | Whole IP from power-up: 10 MHz tone over a 25 MHz tone, at every corner | 20 (xs_lo_hot_lv) | 20.46 | 20.74 (ff_cold) | >= 16 | dB | 8 corners | met |
| cmfb_pm | Phase margin of each common-mode feedback loop (at trim code 0; the margin falls as the code rises: cmfb_pm_code) | 70.43 (ss_cold lp loop) | 77.36 / 75.7 | 80.32 (xf_hi_hot_lv bp loop) | >= 45 | deg | 16 figures: 8 corners x bp loop and lp loop; typ: tt bp loop / lp loop | met |
| model_fc | Real-number model against transistors: centre frequency | 0.1739 (xs_lo_hot_lv) | 0.2021 | 0.2331 (xf_hi_cold_hv) | <= 5 | % | 8 corners | met |
| model_q | Real-number model against transistors: Q | 0.3613 (xf_hi_hot_lv) | 0.5208 | 0.5208 (tt) | <= 5 | % | 8 corners | met |
| cal_bench | Calibration logic's self-checking bench around the real-number model: failed checks | - | - | - | <= 0 |  | not measured | open (pending): there is no [[bench]] named cal_logic yet |
| cal_reset | Reset test in Icarus, RTL and routed netlist: outputs unknown after reset | - | - | - | <= 0 |  | not measured | open (pending): there is no [[bench]] named cal_reset yet |
| cal_route | Calibration logic through the kit's stock OpenROAD flow: routing DRC and antenna violations | - | - | - | <= 0 |  | not measured | open (pending): there is no [[bench]] named cal_flow yet |
| cal_setup | Worst setup slack of the routed calibration logic at the slow and fast corners, 5 % derate | - | - | - | >= 0 | ns | not measured | open (pending): there is no [[bench]] named cal_flow yet |
| cal_hold | Worst hold slack of the routed calibration logic at the slow and fast corners, 5 % derate | - | - | - | >= 0 | ns | not measured | open (pending): there is no [[bench]] named cal_flow yet |
| fc_drift (stretch) | Centre frequency drift from 27 C at one fixed trim code | 0 (tt 1.62 V) | 0 / 0 | 2.104 (xf_hi_hot_lv 1.98 V) | <= 3 | % | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | stretch, met |
| noise (stretch) | Output noise 5 to 15 MHz, rms, from .noise on the schematic | 257.1 (ff_cold) | 319 | 374.3 (xf_hi_hot_lv) | <= 300 | uV | 8 corners | stretch, **missed** |
| fc_load | Centre frequency at 0.18 and 0.22 pF a side, code found at 0.2 pF and held | 9.791 (ff_hot 0.22 pF) | 10.12 / 10.08 | 10.29 (ss_cold 0.18 pF) | 9.5..10.5 | MHz | 16 figures: 8 corners x 0.18 pF and 0.22 pF; typ: tt 0.18 pF / 0.22 pF | met |
| cm_start_ramp | bp and lp common modes 2 us after vdd reaches 1.62 V on the 100 us ramp, from their final values | 0.005 (xs_lo_hot_lv) | 0.756 | 2.904 (ff_hot) | <= 20 | mV | 8 corners | met |
| cm_start_fast | bp and lp common modes 2 us after vdd reaches 1.62 V on the 1 us ramp, from their final values | 51.93 (xs_lo_hot_lv) | 171.4 | 917.5 (xf_hi_cold_hv) | <= 20 | mV | 8 corners | open (pending): 917.518 mV (at most 20) at xf_hi_cold_hv; 8 values from 51.929 to 917.52, 8 outside |
| out_cm | Output common mode, DC, trimmed | 0.9707 (ss_cold 1.62 V) | 0.9754 / 0.9787 | 0.9809 (ff_hot 1.98 V) | 0.95..1.05 | V | 16 figures: 8 corners x 1.62 V and 1.98 V; typ: tt 1.62 V / 1.98 V | met |
| im3_mismatch | Two-tone IM3 under mismatch at ff, R and C high, -40 C, 1.98 V | -44.95 (xf_hi_cold_hv sample 6) | -43.93 (mean) | -43.26 (xf_hi_cold_hv sample 2) | <= -40 | dBc | 8 mismatch samples at xf_hi_cold_hv (fixed seeds), each trimmed | met |
| iref_mismatch | Bias reference current under mismatch, sigma over mean, same samples | 5.974 uA (xf_hi_cold_hv sample 3) | 6.096 (mean) uA | 6.316 uA (xf_hi_cold_hv sample 4) | sigma/mean: <= 0.033 |  | 8 mismatch samples at xf_hi_cold_hv (fixed seeds), each trimmed; sigma/mean = 0.01705 | met |
| osc_fc | Oscillation frequency (comparator edges) against the small-signal fc at the same code | 0.0286 (xf_hi_hot_lv) | 0.1133 | 0.3308 (ff_cold) | <= 0.5 | % | 8 corners | met |
| osc_amp | Settled oscillation amplitude, differential peak on bp | 75.41 (ss_cold) | 106.9 | 146.2 (ff_hot) | 30..50 | mV | 8 corners | open (pending): 146.169 mV (at least 30, at most 50) at ff_hot; 8 values from 75.405 to 146.17, 8 outside |
| osc_growth | Growth time constant of the oscillation's envelope, 2C/g of the net negative damping | 0.3113 (ff_hot) | 0.4002 | 0.5977 (ss_hot) | <= 1 | us | 8 corners | met |
| osc_idd | Analog supply current added in calibration mode | 4.29 (tt) | 4.29 | 4.29 (tt) | <= 60 | uA | 1 corner | met |
| osc_tone | Oscillation frequency shift with a 9.6 MHz, 50 mVpp tone at the input (no injection locking) | 0 (xs_lo_hot_lv) | 0.0001 | 0.0012 (ff_hot) | <= 0.1 | % | 8 corners | met |
| osc_start | Time from cal rising to the first comparator edge, started by the kick alone | 0.0567 (ff_cold) | 0.0954 | 0.2172 (ss_hot) | <= 1 | us | 8 corners | met |
| cal_off | Supply current of the negative-gm cell and the comparator in normal mode | 0.0001 (ss_cold) | 0.0011 | 0.148 (ff_hot) | <= 1 | uA | 8 corners | met |
| cm_release | bp and lp common modes 50..60 us after release from cmc_bp and cmc_lp held at opposite rails, searched code, 1.98 V | 0.0001 (tt 1.98 V, rel 1) | 0.0012 / 0.0001 | 0.0012 (tt 1.98 V, rel 0) | <= 20 | mV | 10 figures: 5 corners x 1.98 V, rel 0 and 1.98 V, rel 1; typ: tt 1.98 V, rel 0 / 1.98 V, rel 1 | met |
| cmfb_pm_code | Phase margin of each common-mode loop (bp, lp) at the corner's searched trim code | 56.01 (ff_cold lp loop) | 70.37 / 63.89 | 77.12 (xf_hi_hot_lv bp loop) | >= 45 | deg | 16 figures: 8 corners x bp loop and lp loop; typ: tt bp loop / lp loop | met |

## 3. Loop stability: Routh-Hurwitz margin per corner

With a lag pole p in each integrator and ideal integrators otherwise, the loop's fourth-order polynomial is stable only for p > p_min = wn (4Q - 1/Q)/2, 99 MHz at 10 MHz and Q = 5. The pole testbench fits each integrator's gain, lag pole and lead in its place in the extracted core; the margin is the report's pole runs' figure (rh_margin): model/routh.py's Routh-Hurwitz test on the loop with those fitted figures, p over the p at which the loop turns unstable with both poles scaled together. The least lag pole is 2645 MHz (xf_hi_cold_hv gm1), 26.7 times the bound.

| corner | lag pole p (MHz, gm1, gm2) | rh_margin | least margin |
|---|---|---|---|
| tt | 4742, 4772 | 47.4 | 47.4 |
| ss_hot | 5050, 5477 | 54.0 | 54.0 |
| ss_cold | 3145, 3318 | 31.2 | 31.2 |
| ff_hot | 7801, 6989 | 77.1 | 77.1 |
| ff_cold | 4167, 3938 | 40.0 | 40.0 |
| xs_lo_hot_lv | 19601, 14928 | 181.3 | 181.3 |
| xf_hi_cold_hv | 2645, 2782 | 26.3 | 26.3 |
| xf_hi_hot_lv | 3722, 4005 | 40.3 | 40.3 |

## 4. Curves

### Bandpass response at each corner, trimmed

![Bandpass response at each corner, trimmed](datasheet/bp_response.png)

|v(outp,outn)| over the 1 V differential source (1 kOhm a side, 0.2 pF a side on the output), 3..40 MHz, each corner at its own trim code (found at 27 C, 1.8 V) and its own supply and temperature. Dashed: the fc window 9.5..10.5 MHz and the peak gain limits -1.5..1.5 dB. Read off the curves by scripts/datasheet.py (as bp_ac.inc takes them): tt fc 10.10 MHz, Q 5.11, peak -0.06 dB; ss_hot fc 10.04 MHz, Q 4.97, peak -0.43 dB; ss_cold fc 10.26 MHz, Q 5.23, peak -0.08 dB; ff_hot fc 9.81 MHz, Q 4.98, peak -0.11 dB; ff_cold fc 10.04 MHz, Q 5.20, peak +0.22 dB; xs_lo_hot_lv fc 10.02 MHz, Q 4.75, peak -0.69 dB; xf_hi_cold_hv fc 10.15 MHz, Q 5.31, peak +0.23 dB; xf_hi_hot_lv fc 9.86 MHz, Q 5.01, peak -0.20 dB. Transistors: extracted core (Magic, C only) + bias, negm and comparator schematics; run `signoff sim signoff/emmtone.toml bp_curve --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,xs_lo_hot_lv,xf_hi_cold_hv,xf_hi_hot_lv`, 2026-12-25 16:04 UTC.

### Centre frequency, Q, peak gain and IM3 against corner

![Centre frequency, Q, peak gain and IM3 against corner](datasheet/corners.png)

The report's figures at each corner: fc, Q and gain at 1.62 and 1.98 V (the rows' two supplies), IM3 at the corner's own supply, each at the corner's trim code. Dashed: the rows' limits. Transistors: extracted core (Magic, C only) + bias, negm and comparator schematics; run `signoff run signoff/emmtone.toml`, 2026-12-25 16:02 UTC.

### Centre frequency against temperature, one held code, tt

![Centre frequency against temperature, one held code, tt](datasheet/fc_vs_temp.png)

tt process, code 15 found by the trim search at 27 C and 1.8 V, held; the testbench then sets the temperature and supply of each point (the script checks the trim search's report of both in each run's log). The change from 27 C is signed: fc rises cold and falls hot. Dashed: the fc window. Transistors: extracted core (Magic, C only) + bias, negm and comparator schematics; run `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at temp=-40,-9,27,56,85 --at vdd=1.62,1.8,1.98`, 2026-12-25 16:10 UTC.

| vdd (V) | temp (C) | fc (MHz) | fc change from 27 C (%, signed) | Q | gain (dB) |
|---|---|---|---|---|---|
| 1.62 | -40 | 10.117 | +0.32 | 5.176 | 0.01 |
| 1.62 | -9 | 10.129 | +0.44 | 5.115 | -0.07 |
| 1.62 | 27 | 10.085 | +0.00 | 5.040 | -0.18 |
| 1.62 | 56 | 10.007 | -0.77 | 4.976 | -0.27 |
| 1.62 | 85 | 9.897 | -1.86 | 4.909 | -0.38 |
| 1.8 | -40 | 10.139 | +0.36 | 5.227 | 0.09 |
| 1.8 | -9 | 10.148 | +0.46 | 5.173 | 0.03 |
| 1.8 | 27 | 10.102 | +0.00 | 5.107 | -0.06 |
| 1.8 | 56 | 10.024 | -0.77 | 5.057 | -0.13 |
| 1.8 | 85 | 9.913 | -1.87 | 5.001 | -0.21 |
| 1.98 | -40 | 10.158 | +0.41 | 5.255 | 0.14 |
| 1.98 | -9 | 10.166 | +0.48 | 5.205 | 0.09 |
| 1.98 | 27 | 10.117 | +0.00 | 5.150 | 0.02 |
| 1.98 | 56 | 10.038 | -0.78 | 5.101 | -0.05 |
| 1.98 | 85 | 9.927 | -1.88 | 5.050 | -0.12 |

### Centre frequency, Q and peak gain against supply, tt

![Centre frequency, Q and peak gain against supply, tt](datasheet/q_gain_vs_vdd.png)

tt, 27 C, code 15 (found at 1.8 V), supply swept. Dashed: the rows' limits. Transistors: extracted core (Magic, C only) + bias, negm and comparator schematics; run `signoff sim signoff/emmtone.toml tune --corner tt --samples 0 --at vdd=1.62,1.71,1.8,1.89,1.98`, 2026-12-25 16:10 UTC.

| vdd (V) | fc (MHz) | Q | gain (dB) |
|---|---|---|---|
| 1.62 | 10.085 | 5.040 | -0.18 |
| 1.71 | 10.094 | 5.079 | -0.11 |
| 1.8 | 10.102 | 5.107 | -0.06 |
| 1.89 | 10.110 | 5.130 | -0.02 |
| 1.98 | 10.117 | 5.150 | 0.02 |

### IM3 against tone level (real-number model)

![IM3 against tone level (real-number model)](datasheet/im3_vs_level.png)

Real-number model at tt (model/emmtone_filter.sv in Icarus), its parameters fitted by the model testbench on the extracted core (signoff sim signoff/emmtone.toml model im3 --corner tt, at 1fafc25 on 2026-12-24); two tones at 9.8 and 10.2 MHz, IM3 over 3..8 us as the im3 testbench measures it. The square: the transistors' figure at 25 mV (im3 testbench, tt, extracted core). Made by `make model-records` (model/records.py); doc/model-records.md has the table.

### Supply current at every corner

Idle supply current of the whole IP, settled after the 100 us supply ramp, inputs at their 1.0 V common mode (startup testbench, code 0). The specification's row (idd, at most 600 uA) is at tt and 27 C alone; the other corners are given here. Maximum: 525 uA at xs_lo_hot_lv. Under mismatch at tt, 8 fixed-seed samples: 321.3..333.1 uA (run `signoff sim signoff/emmtone.toml startup --corner tt --samples 8`, 2026-12-25 16:08 UTC). Transistors: extracted core (Magic, C only) + bias, negm and comparator schematics; run `signoff run signoff/emmtone.toml`, 2026-12-25 16:02 UTC.

| corner | idd (uA) |
|---|---|
| tt | 326.7 |
| ss_hot | 307.0 |
| ss_cold | 203.9 |
| ff_hot | 511.9 |
| ff_cold | 324.2 |
| xs_lo_hot_lv | **524.6** (max) |
| xf_hi_cold_hv | 203.4 |
| xf_hi_hot_lv | 297.5 |

### Power-up: when the filter is biased

Both common modes (bp and lp) against their DC operating point at the corner, inputs at 1.0 V: the largest error 2 us after vdd passes 1.62 V on the specification's 100 us ramp (startup testbench, code 0; row cm_start_ramp, 20 mV), and the time after vdd passes 1.62 V from which both stay within 20 mV for good on a supply step from zero in 10 ns (startup testbench) and on the 1 us ramp with the tones on (function testbench, the searched code, each CM a mean over 0.2 us). The calibration logic waits 1024 clk_ref cycles after rst_n is released (released only once vdd has reached 1.62 V), 6.55 us at 156.25 MHz, before it enters calibration: 2.81 us more than the longest time here (3.75 us). The 1 us ramp's row cm_start_fast (2 us) is missed and pending. Transistors: extracted core (Magic, C only) + bias, negm and comparator schematics; run `signoff run signoff/emmtone.toml`, 2026-12-25 16:02 UTC.

| corner | CM error 2 us after 1.62 V, 100 us ramp (mV) | ready after 1.62 V, supply step (us) | ready after 1.62 V, 1 us ramp (us) |
|---|---|---|---|
| tt | 0.76 | 2.69 | 2.79 |
| ss_hot | 0.03 | 3.32 | 3.32 |
| ss_cold | 0.04 | 3.41 | 3.65 |
| ff_hot | 2.90 | 2.44 | 2.93 |
| ff_cold | 2.17 | 2.19 | 2.94 |
| xs_lo_hot_lv | 0.01 | 2.21 | 2.17 |
| xf_hi_cold_hv | 1.67 | 3.55 | 3.75 |
| xf_hi_hot_lv | 0.03 | 3.54 | 3.54 |

### Calibration mode: the filter as an oscillator

At each corner's searched code (27 C, 1.8 V), then at the corner's conditions: the small-signal fc in normal mode (AC, sqrt(f1 f2)); in calibration mode (cal high from DC, the kick for 16 cycles of 156.25 MHz, inputs at 1.0 V) the oscillation frequency from the comparator's rising edges over 4..9 us, its error against fc (row osc_fc, 0.5 %), the settled amplitude on bp (row osc_amp, 30..50 mV: missed, pending), the growth time constant of the envelope from the calibration-mode AC (row osc_growth, 1 us), the supply current added in calibration (gm_in's tails off, the negative-gm cell and the comparator on; row osc_idd, 60 uA at tt) and the shift with a 9.6 MHz tone of 50 mVpp at the input (row osc_tone, 0.1 %) (osc testbench); the time from cal rising to the first comparator edge at code 16, started by the kick alone (row osc_start, 1 us; osc_start testbench). Transistors: extracted core (Magic, C only) + bias, negm and comparator schematics; run `signoff run signoff/emmtone.toml`, 2026-12-25 16:02 UTC.

| corner | fc (MHz) | f_osc (MHz) | error (%) | amplitude (mV) | growth (us) | added current (uA) | tone shift (%) | first edge (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.102 | 10.091 | 0.11 | 107 | 0.40 | 4.3 | 0.0001 | 0.095 |
| ss_hot | 10.043 | 10.047 | 0.04 | 100 | 0.60 | 3.9 | 0.0003 | 0.217 |
| ss_cold | 10.261 | 10.245 | 0.16 | 75 | 0.51 | 2.2 | 0.0002 | 0.095 |
| ff_hot | 9.809 | 9.799 | 0.10 | 146 | 0.31 | 8.5 | 0.0012 | 0.131 |
| ff_cold | 10.045 | 10.011 | 0.33 | 101 | 0.32 | 5.2 | 0.0007 | 0.057 |
| xs_lo_hot_lv | 10.017 | 10.005 | 0.12 | 132 | 0.35 | 4.2 | 0.0000 | 0.207 |
| xf_hi_cold_hv | 10.145 | 10.119 | 0.26 | 85 | 0.42 | 4.7 | 0.0003 | 0.081 |
| xf_hi_hot_lv | 9.858 | 9.860 | 0.03 | 102 | 0.58 | 5.8 | 0.0005 | 0.115 |

### Supply rejection at 10 MHz, tt

Gain from a small signal on vdd to the output at 10 MHz, at the trimmed code, inputs held at their DC level (psrr testbench): to the output's common mode -6.6..-6.4 dB, to its differential voltage -50.1..-35.3 dB over 8 fixed-seed mismatch samples (the differential part comes from mismatch alone: a nominal circuit gives none). The common-mode loops' bandwidth (a few MHz) is below 10 MHz, so the output common mode follows about half the supply's ripple there; the detector must reject it as common mode. Transistors: extracted core (Magic, C only) + bias, negm and comparator schematics; run `signoff sim signoff/emmtone.toml psrr --corner tt --samples 8`, 2026-12-25 16:09 UTC.

### Layout of the core

![Layout of the core](emmtone_core_layout.png)

The drawn core (layout/emmtone_core.tcl, `make layout`), rendered by scripts/layout_png.py; not a simulation. Its matching: doc/layout.md.

## 5. What was not simulated, and open items

- The bias (emmtone_bias) is not drawn: it is simulated from its schematic, with
  estimated wire loads of 20 fF on nb and vcm (spice/emmtone.spice). The calibration's
  negative-gm cell (emmtone_negm) and comparator (emmtone_cmp) are schematics too, with
  estimated wire loads of 5 fF a side on bp and lp and 10 fF on cal. The start-up row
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
| noise-stretch | stretch row noise, printed by signoff and gating nothing, missed: 374 uV rms over 5..15 MHz at xf_hi_hot_lv, 257..374 uV over the corners, 319 uV at tt (noise testbench, signoff run, extracted core), above 300 uV; one recorded attempt (doc/design-notes.md, noise 1): every OTA and both banks at twice the size on the schematic gave 430 uV at ss_hot (375 uV unchanged) and 582 uA at tt, so it was not taken |
| review-F5-temperature | the plan's +-0.8 % share of fc for -40..85 C is not met: drift 0.21..2.04 % from 27 C at one code, worst xf_hi_hot_lv (tune testbench, signoff run, extracted core), after one recorded attempt (doc/design-notes.md, emmtone_bias 3); the fc row and the 3 % stretch row are met |
| review-trim-centre | the trim range is not centred: with the CMFB's MIMs cut (H2, H7) and the calibration's cells now on bp and lp (emmtone_negm about 0.3 pF a side), the search picks codes 8 (ss, xf) .. 26 (ff, xs_lo_hot_lv) of 0..31 (tt 15; osc testbench's searches, extracted core); the rows hold; C0 up by two units a side re-centres it (design review L3), with the fine bits (calibration part 2) |
| review-F1-slew | the plan's slew ratio I_max/gm >= 0.3 V at ss_cold is missed by 20 mV: 0.280 V (0.278 V at xf_hi_cold_hv, 0.389 V at tt; ota_im3 testbench, make review, schematic leaves, with the H6 bias); the two-tone peak it guards is 54 mV; not worked on in this pass |
| review-F4-rc | the plan's capbank R C <= 0.1 ns is missed at ss_hot: 0.097..0.102 ns over the 32 codes (0.061..0.064 ns at tt; capbank_rc testbench, make review, schematic leaf); the lead stays code-independent within 4.6 %; a wider unit switch is the fix, not made in this pass |
| emmtone:spec:cm_start_fast | project row missed after two rounds of recorded attempts (doc/design-notes.md, emmtone_bias 6 and 7): on the 1 us supply ramp both common modes are 52 (xs_lo_hot_lv) .. 918 mV (xf_hi_cold_hv) from their final values 2 us after vdd passes 1.62 V, 171 mV at tt (function testbench, signoff run, extracted core; limit 20 mV; the 100 us ramp's row cm_start_ramp is met, 0.005..2.90 mV); cause: the common-mode reference's start-up pulls gb past its operating point while it waits for the slow vcm node (443 kOhm x 3.6 pF), vcm overshoots to about 1.7 V and holds both CM loops at the rail until it returns; the closest attempt (a compensated, replica-released reference, 50.7 uA in the bias against today's 40.0 uA, vcm sigma 15.0 against 11.3 mV) met 7 of 8 corners and gave 30.5 mV at xf_hi_cold_hv, so it was not taken |
| emmtone:spec:osc_amp | project row missed, missed after four recorded attempts, which with the analysis below show it out of reach for the cell as specified (doc/design-notes.md, emmtone_negm 1-3 and 8): settled amplitude 75 (ss_cold) .. 146 mV (ff_hot) differential peak against 30..50 mV (osc testbench, the eight corners, extracted core, schematic negm and comparator); a crossed pair with the growth margin r >= 1.25 settles at about 1.4 times its knee (n Ut, n about 1.6 for the short lvt device: 79..86 mV); meeting the window needs an amplitude loop against a bandgap-referenced voltage, a port the cell does not have; the frequency error it guards (osc_fc) is met: 0.02..0.33 % |
| emmtone:spec:cal_bench | not built yet: the calibration logic (rtl/emmtone_cal.sv) and its testbench around the real-number model are the calibration's part 3 |
| emmtone:spec:cal_reset | not built yet: the calibration logic's reset test in Icarus (RTL and routed netlist), calibration part 3 |
| emmtone:spec:cal_route | not built yet: the calibration logic through the OpenROAD flow, calibration part 3 |
| emmtone:spec:cal_setup | not built yet: the routed calibration logic's setup slack, calibration part 3 |
| emmtone:spec:cal_hold | not built yet: the routed calibration logic's hold slack, calibration part 3 |
| cell-negm-cmp-drawn | not built yet: emmtone_negm and emmtone_cmp drawn into the core (its layout script, the column between gm_q and gm_in, 18.0 um tall as drawn today, not the plan's 21.8 um); today schematic leaves beside the drawn core with estimated wire loads in spice/emmtone.spice (calibration part 2) |
| cell-fine-bits | not built yet: the capacitor banks' two fine bits (fine0, fine1) and the re-centred C0 under the calibration's control (calibration part 2) |
| cell-emmtone_cal | not built yet: the calibration logic in SystemVerilog (rtl/) and its OpenROAD flow (calibration part 3) |
| fault-cal-logic | not built yet: the planted fault in the calibration logic (calibration part 3) |
| cell-emmtone-macro | not built yet: the whole macro drawn (bias, logic and core in one cell), power-down pin, LEF, Verilog stub and symbol |
| review-cmp-offset | the comparator's random offset is large: sigma 14.6 mV at tt (16 fixed-seed mismatch samples, scratch testbench of emmtone_cmp alone, kit mismatch models), trip points -31.0..+22.5 mV, 7 of 16 samples power up high (one edge at calibration entry); the oscillation on lp is 76..147 mV peak, so the period is still counted, but a spurious first edge and the duty cycle move; longer loads and mirrors or an offset loop are the fix (doc/design-notes.md, emmtone_cmp 7), not made in this pass; the logic (calibration part 3) must not count the edges of the kick's first 16 cycles |
