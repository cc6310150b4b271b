# emmtone

emmtone is a 10 MHz, Q = 5 continuous-time gm-C bandpass filter: hard IP in SKY130
at 1.8 V (1.62..1.98 V, -40..85 C) that selects the low-level pilot tone riding on
the received signal of an optical link and hands it to a power detector. It is a
two-integrator state-variable loop of fully differential OTA-C integrators with a
stability-margined loop: each integrator's parasitic pole p must satisfy the
Routh-Hurwitz bound 2p/wn > 4Q - 1/Q (p > 99 MHz at Q = 5), and the design holds
far more. The centre frequency is set once per process corner by a 4-bit
capacitor trim on static pins; Q has no trim.

This is the first cut at transistor level: every block is an xschem schematic on
the kit's devices, simulated with junction areas and estimated wire loads. Nothing
is drawn yet, and the real-number model, the Routh-Hurwitz script and the datasheet
come later (signoff/pending).

## Block diagram

```
                 trim0..3 (static)            trim0..3
                      |                          |
                [emmtone_capbank C1]       [emmtone_capbank C2]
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

H_bp(s) = (gm_in/C1) s / (s^2 + (gm_q/C1) s + gm1 gm2/(C1 C2)); wn = gm/C,
Q = gm/gm_q, peak gain gm_in/gm_q (gm_q taken with the loop's losses).

## Results

From `signoff run signoff/emmtone.toml` on the schematic (netlist: xschem
schematics of every leaf, kit models), at the five locked corners (tt; ss and ff,
each at 85 and -40 C, with resistors and capacitors at the same extreme; ss at
1.62 V, ff at 1.98 V), at both supplies where the row says so. Every bench that
needs a trimmed filter first searches the code at 27 C.

| row | limit | result (worst corner) | bench | corners | netlist |
|---|---|---|---|---|---|
| fc | 9.5..10.5 MHz | 9.67..10.43 MHz (ff_hot, ss_cold) | tune | all, 1.62 and 1.98 V | schematic |
| q | 4.0..6.0 | 4.51..5.15 (ff_hot) | tune | all, both supplies | schematic |
| gain | -1.5..+1.5 dB | -0.41..+0.58 dB (ff_cold) | tune | all, both supplies | schematic |
| im3 | <= -40 dBc | -48.0 dBc (ss_cold) | im3 | all | schematic |
| pole | >= 200 MHz | 3603 MHz (ss_cold) | pole | all | schematic |
| ring | <= 1 % | 1.4e-6 % (ff_hot) | step | all | schematic |
| startup | <= 2 us | 0.754 us (ss_hot) | startup | all | schematic |
| idd | <= 600 uA | 316 uA | startup | tt | schematic |
| fc, q, gain under mismatch | as above | 9.83..10.21 MHz, 4.87..4.97, +0.18..+0.37 dB | tune | tt, 16 samples | schematic |
| function_tt | >= 16 dB | 19.9 dB | function | tt | schematic |
| function | >= 16 dB | 19.4 dB (ss_cold) | function | all | schematic |
| cmfb_pm | >= 45 deg | 60.1 deg (ff_hot) | cmfb | all, both loops | schematic |
| fc_load (project row) | 9.5..10.5 MHz | 9.67..10.42 MHz | tune_load | all | schematic |
| fc_drift (stretch) | <= 3 % | 2.88 % (ff_cold, 1.98 V) | tune | all, both supplies | schematic |
| noise (stretch) | <= 300 uV | 354.7 uV (ss_hot), missed | noise | all | schematic |
| model_fc, model_q | <= 5 % | not built yet | model | | |

The stability-margined loop, at tt (pole bench, schematic): each integrator's
lag pole, fitted from its OTA's transconductance in place, is p = 4021 MHz for gm1
and for gm2; with wn = 2 pi 10 MHz and Q = 5 the Routh-Hurwitz bound is
p_min = wn (4Q - 1/Q)/2 = 99 MHz, so p/p_min = 40.6 for both. The fitted
integrators in place: gain 32.7 dB (gm1) and 35.3 dB (gm2), zero (the trim
switches' lead) at 4.8 and 4.4 GHz. Over the corners p runs 3603..5169 MHz.

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. This cut ends SIGNOFF OPEN: what fails is on signoff/pending (the model rows),
and the pending list also holds what is not built yet and the stretch row missed.
The design review's findings and their runs are in doc/design_review.rst; each
design failure met, with cause and fix, in doc/design-notes.md.

## Commands

The main job, the whole IP from power-up selecting the tone at the typical corner:

    make run

The tests (the measurement scripts' pytest tests, then `signoff run` on each
configuration in signoff/, then the pending list), as CI runs them on a fresh
machine:

    bash .ci/run

`make review` reruns the design review's records that no row judges (per-OTA IM3,
pole and fc at held codes, capbank R C, operating-point margins).

## Cells and ports

| cell | file | what |
|---|---|---|
| `emmtone` | spice/emmtone.spice | top: bias + core; ports vdd vss inp inn outp outn trim0..trim3 |
| `emmtone_core` | spice/emmtone_core.spice | 4 OTAs, 2 CMFBs, 2 capbanks |
| `emmtone_bias` | xschem/emmtone_bias.sch | constant-gm bias on res_high_po, start-up, nb, vcm |
| `emmtone_ota` | xschem/emmtone_ota.sch | integrator OTA (gm1, gm2): lvt pair, split-tail res_high_po degeneration, PMOS loads |
| `emmtone_ota_q`, `emmtone_ota_in` | xschem/ | damping and input OTAs, the same circuit at 1/5 current |
| `emmtone_cmfb` | xschem/emmtone_cmfb.sch | resistive-sense CMFB, one a node |
| `emmtone_capbank` | xschem/emmtone_capbank.sch | cap_mim_m3_1 bank, 4-bit binary trim switched at the grounded plate, equal R C in every branch |

The bias, CMFB and capbank sheets are generated by scripts/gen_*.py (`make
schematics`); each sheet says so.

Port conditions: input CM 1.0 V +- 50 mV, source <= 1 kOhm a side, up to 50 mVpp
differential a tone; the output is the bp integrating node itself, CM 1.0 V, and
its load counts in C1, so it must carry 0.2 pF +- 0.02 pF a side in all, a fixed
MIM making up a lighter detector (design review R2-1); trim pins static, tied to
vdd or vss, code 0..15 (trim3 the MSB), chosen per process corner at 27 C.

## Tools

The project needs, on PATH: `signoff` (the sign-off command: `signoff run`,
`signoff sim`), ngspice (45), xschem, GNU make and patch, and python3 with numpy
and pytest; and the SKY130 kit (sky130A) under $PDK_ROOT. `.ci/run` installs what
is missing from Debian's packages and PyPI.

## Layout of the repository

- xschem/: the leaf schematics and xschemrc; scripts/: the generators of three of them
- spice/: the hand-written levels above the leaves
- benches/: plain ngspice decks, their includes, and emmtone_meas.py (the
  measurements the decks leave to Python: IM3, selection, ringing, start-up, pole fit)
- signoff/: emmtone.toml (the configuration), emmtone.limits.toml (the locked
  limits, a copy, never edited), pending (what is not met or not built yet)
- tests/: test_meas.py (the measurements' tests), faults/ (planted faults: patches
  applied to a copy by signoff)
- docs/: design-review.md, design-notes.md
