v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {emmtone_negm: negative transconductance on bp for calibration, and the start kick (first cut)
cal = 1: a crossed nfet_01v8_lvt pair pulls a net negative damping across bp (outp/outn) while gm_q
stays on, so the filter oscillates near its own fc; cal = 0: every gate line at a rail, leakage only.
Tails: 12/4 copies of Iv = (V(nb) - Vgs(m_ref)) / R_ref, about 3.6 uA each at tt; Iv tracks the loss
better than a plain nb mirror (r spread 1.41 against 1.54 over the corners).
-G0 = 32..56 uS against the loop's 23..35 uS of loss: r = 1.26..1.77, envelope tau 0.23..0.61 us.
Amplitude: the pair's own tanh (no degeneration, no internal node on the signal path):
110..159 mV differential peak, over the plan's 30..50 mV: MISSED; the oscillation sits 0.6..3.2 %
under the normal-mode fc (design review K2; doc/design-notes.md, emmtone_negm).
kick = 1 (with cal = 1): m_kick sinks about 2 uA from outp, the start (design review K1).
Supply in calibration 8.8 uA at tt (6.7..11.7 uA), the tails' part drawn through bp's loads;
normal operation: leakage only. Adds 20..28 fF a side to C1 in both modes.} -1000 -700 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1000 -350 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 -320 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1000 -290 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -1000 -260 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1000 -230 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} -1000 -200 0 0 {name=p6 lab=cal}
C {devices/ipin.sym} -1000 -170 0 0 {name=p7 lab=kick}
C {sky130_fd_pr/pfet_01v8.sym} -700 -300 0 0 {name=m_inv_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -680 -270 0 0 {name=l2 lab=calb}
C {devices/lab_pin.sym} -720 -300 0 0 {name=l3 lab=cal}
C {devices/lab_pin.sym} -680 -300 0 0 {name=l4 lab=vdd}
T {m_inv: local inverter, calb} -640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -150 0 0 {name=m_inv_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -180 0 0 {name=l5 lab=calb}
C {devices/lab_pin.sym} -680 -120 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -720 -150 0 0 {name=l7 lab=cal}
C {devices/lab_pin.sym} -680 -150 0 0 {name=l8 lab=vss}
T {} -640 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 50 0 0 {name=m_pass L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 20 0 0 {name=l9 lab=tg}
C {devices/lab_pin.sym} -680 80 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} -720 50 0 0 {name=l11 lab=cal}
C {devices/lab_pin.sym} -680 50 0 0 {name=l12 lab=vss}
T {m_pass: nb onto the cell's gate line tg when cal = 1 (no DC current)} -640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 200 0 0 {name=m_off L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 170 0 0 {name=l13 lab=tg}
C {devices/lab_pin.sym} -680 230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -720 200 0 0 {name=l15 lab=calb}
C {devices/lab_pin.sym} -680 200 0 0 {name=l16 lab=vss}
T {m_off: tg to vss when cal = 0: every branch off} -640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -150 0 0 {name=m_ref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l18 lab=re}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l19 lab=tg}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l20 lab=vss}
T {m_ref: lvt 2/4 at about 1.2 uA, near zero TC: Iv = (V(nb) - Vgs) / R_ref;
V(nb) - Vgs
 is 83..115 mV over the corners (a V(nb) of 0.64..0.73 V)} -240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 0 0 0 {name=r_ref_1 L=40.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l21 lab=re}
C {devices/lab_pin.sym} -300 30 0 0 {name=l22 lab=re_1}
C {devices/lab_pin.sym} -320 0 0 0 {name=l23 lab=vss}
T {r_ref: 4 x 20.2 kOhm res_high_po_0p69 in series, 80.6 kOhm} -270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -240 0 0 0 {name=r_ref_2 L=40.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 -30 0 0 {name=l24 lab=re_1}
C {devices/lab_pin.sym} -240 30 0 0 {name=l25 lab=re_2}
C {devices/lab_pin.sym} -260 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -180 0 0 0 {name=r_ref_3 L=40.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l27 lab=re_2}
C {devices/lab_pin.sym} -180 30 0 0 {name=l28 lab=re_3}
C {devices/lab_pin.sym} -200 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -120 0 0 0 {name=r_ref_4 L=40.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -30 0 0 {name=l30 lab=re_3}
C {devices/lab_pin.sym} -120 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -140 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=m_pd L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l35 lab=pb}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l36 lab=vdd}
T {m_pd: PMOS diode of Iv, 4 units of 2/2 (0.3 uA a unit)} 160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -400 0 0 {name=m_pu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -430 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 370 -370 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 330 -400 0 0 {name=l39 lab=cal}
C {devices/lab_pin.sym} 370 -400 0 0 {name=l40 lab=vdd}
T {m_pu: pb to vdd when cal = 0} 410 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=m_pn L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l42 lab=nv}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l43 lab=pb}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l44 lab=vdd}
T {m_pn: one unit of Iv into m_nd} 160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=m_nd L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l45 lab=nv}
C {devices/lab_pin.sym} 120 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l47 lab=nv}
C {devices/lab_pin.sym} 120 0 0 0 {name=l48 lab=vss}
T {m_nd: 2/2 nfet diode, the tails' gate line nv} 160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=m_x_p L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l50 lab=src}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l52 lab=vss}
T {m_x: lvt 10/0.35, gates crossed, 3.6 uA each at tt, weak inversion;
small gate area: its Cgs on and off differ by little (C1 the same in both modes)} 660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=m_x_n L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l54 lab=src}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l56 lab=vss}
T {} 1060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=m_t_p L=2 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 0 {name=l57 lab=src}
C {devices/lab_pin.sym} 620 80 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 580 50 0 0 {name=l59 lab=nv}
C {devices/lab_pin.sym} 620 50 0 0 {name=l60 lab=vss}
T {m_t: 12 units of 2/2 on nv, 3.6 uA each at tt;
one tail a side drawn apart for their own mismatch draws} 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=m_t_n L=2 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l61 lab=src}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 980 50 0 0 {name=l63 lab=nv}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l64 lab=vss}
T {} 1060 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=m_kick_sw L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l66 lab=kd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l67 lab=kick}
C {devices/lab_pin.sym} 620 300 0 0 {name=l68 lab=vss}
T {m_kick_sw: the start kick's switch (kick = 1 for 16 clk_ref cycles)} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=m_kick L=2 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l69 lab=kd}
C {devices/lab_pin.sym} 620 480 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 580 450 0 0 {name=l71 lab=tg}
C {devices/lab_pin.sym} 620 450 0 0 {name=l72 lab=vss}
T {m_kick: 1.6/2 on tg, 2 uA at tt, cal = 1 only} 660 400 0 0 0.2 0.2 {}
