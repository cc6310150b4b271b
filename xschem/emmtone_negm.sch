v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {emmtone_negm: negative transconductance on bp for calibration, and the start kick
cal = 1: a crossed nfet_01v8_lvt pair pulls a net negative damping across bp (outp/outn) while gm_q
stays on, so the filter oscillates near its own fc; cal = 0: every gate line at a rail, leakage only.
Tails: 5.55 units of Iv/4, Iv = (V(nb) - Vgs(m_ref)) / R_ref with m_ref a weak-inversion nfet_01v8:
r = -G0/G_loss = 1.26..1.52 over the corners (ss_hot lowest), growth C1/G_net 0.3..0.8 us.
Amplitude 75..145 mV differential peak (the pair's knee, n Ut with n about 1.6): over 30..50 mV.
Frequency: with m_c 19/1 the oscillation lies 0.02..0.33 % under the normal-mode fc (osc
testbench, the eight corners, extracted core; the reasons in doc/design-notes.md, emmtone_negm).
Adds about 0.3 pF a side to C1 in normal mode (m_x's junctions and overlaps, m_c's channel).
kick = 1: Ck (MIM) onto outp, a charge start independent of the pulse length (design review K1).
Supply in calibration 8.6 uA at tt (the IP's .op, cell on against off), 2.7 uA of it from the cell's
vdd (1.8..4.2 uA over the corners), the tails' part through bp's loads; normal operation: under 1 nA.} -1000 -900 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=m_ref L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l18 lab=re}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l19 lab=tg}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l20 lab=vss}
T {m_ref: nfet_01v8 8/1 at about 2.2 uA at tt, weak inversion (lower density than the
OTA tails on nb): V(nb) - Vgs is a density difference of like devices, PTAT-like,
so Iv = (V(nb) - Vgs)/R_ref rises with T as n Ut does and the pair's I/(2 n Ut) follows
the loss (constant-gm, 1/R): r = 1.26..1.52 over the corners (lvt ref: 1.26..1.77)} -240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 0 0 0 {name=r_ref_1 L=40.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l21 lab=re}
C {devices/lab_pin.sym} -300 30 0 0 {name=l22 lab=re_1}
C {devices/lab_pin.sym} -320 0 0 0 {name=l23 lab=vss}
T {r_ref: 2 x 20.2 kOhm res_high_po_0p69 in series (Iv about 2.2 uA at tt)} -270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -240 0 0 0 {name=r_ref_2 L=40.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 -30 0 0 {name=l24 lab=re_1}
C {devices/lab_pin.sym} -240 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -260 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=m_pd L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l28 lab=pb}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l30 lab=vdd}
T {m_pd: PMOS diode of Iv, 4 units of 2/2} 160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -400 0 0 {name=m_pu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -430 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 370 -370 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} 330 -400 0 0 {name=l33 lab=cal}
C {devices/lab_pin.sym} 370 -400 0 0 {name=l34 lab=vdd}
T {m_pu: pb to vdd when cal = 0} 410 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=m_pn L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l36 lab=nv}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l37 lab=pb}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l38 lab=vdd}
T {m_pn: one unit of Iv into m_nd} 160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=m_nd L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l39 lab=nv}
C {devices/lab_pin.sym} 120 30 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l41 lab=nv}
C {devices/lab_pin.sym} 120 0 0 0 {name=l42 lab=vss}
T {m_nd: 2/2 nfet diode, the tails' gate line nv} 160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=m_x_p L=0.35 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l44 lab=src}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l46 lab=vss}
T {m_x: lvt 80/0.35, gates crossed, deep weak inversion (0.01 uA/sq): the least knee;
wide: the oscillation's amplitude-dependent error -0.36..-0.56 % against
-0.38..-0.96 % at 10/0.35 (the pair's own capacitance grows with the swing)} 660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=m_x_n L=0.35 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l48 lab=src}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l50 lab=vss}
T {} 1060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=m_t_p L=2 W=1.85 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 0 {name=l51 lab=src}
C {devices/lab_pin.sym} 620 80 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 580 50 0 0 {name=l53 lab=nv}
C {devices/lab_pin.sym} 620 50 0 0 {name=l54 lab=vss}
T {m_t: 6 units of 1.85/2 on nv (5.55 units of Iv/4), 3.0 uA each at tt:
-G0 = 1.26 x G_loss at the lowest corner (ss_hot)} 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=m_t_n L=2 W=1.85 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l55 lab=src}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 980 50 0 0 {name=l57 lab=nv}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l58 lab=vss}
T {} 1060 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=m_c_p L=1.0 W=19.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l59 lab=cal}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l60 lab=cal}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l62 lab=vss}
T {m_c: nfet 19/1 gate on bp, S/D on cal: channel on in normal mode (cal = 0,
Vgs about 1 V), off in calibration (S/D at vdd): about 110 fF a side leaves bp
as the pair's capacitance and phase come in; 19 um (15.8 cancelled the linear
part alone) also centres the amplitude's -0.1..-0.4 %: osc_fc 0.02..0.33 %} 1460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=m_c_n L=1.0 W=19.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l63 lab=cal}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l64 lab=cal}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l66 lab=vss}
T {} 1860 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 450 0 0 {name=m_kinv_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 420 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} -680 480 0 0 {name=l68 lab=kickb}
C {devices/lab_pin.sym} -720 450 0 0 {name=l69 lab=kick}
C {devices/lab_pin.sym} -680 450 0 0 {name=l70 lab=vdd}
T {m_kinv: local inverter, kickb} -640 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 600 0 0 {name=m_kinv_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 570 0 0 {name=l71 lab=kickb}
C {devices/lab_pin.sym} -680 630 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} -720 600 0 0 {name=l73 lab=kick}
C {devices/lab_pin.sym} -680 600 0 0 {name=l74 lab=vss}
T {} -640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=m_ksw L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l76 lab=kc}
C {devices/lab_pin.sym} 580 300 0 0 {name=l77 lab=kick}
C {devices/lab_pin.sym} 620 300 0 0 {name=l78 lab=vss}
T {m_ksw: Ck onto outp while kick = 1 (a few ns RC); off: about 1 fF on outp} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=m_kdis L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l79 lab=kc}
C {devices/lab_pin.sym} 620 530 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 580 500 0 0 {name=l81 lab=kickb}
C {devices/lab_pin.sym} 620 500 0 0 {name=l82 lab=vss}
T {m_kdis: Ck held at vss while kick = 0; at kick's fall it closes one inverter delay after m_ksw opens} 660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=c_k model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l83 lab=kc}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l84 lab=vss}
T {c_k: MIM 11.4 x 11.4 (about 0.26 pF): a charge Ck x V(bp) leaves outp at kick's rise,
nothing at its fall, whatever the pulse length; Ck/C1 (both MIM) holds over corners
apart from the code: 36..67 mV differential start (first half-period peak)} 1040 360 0 0 0.2 0.2 {}
