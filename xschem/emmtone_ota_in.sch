v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {emmtone_ota_in: input gm_in (inp,inn -> bp)
1/5 copy of emmtone_ota at the same density, 4 Rs units; 20 uA at tt
cal = 1 (calibration, 1.8 V CMOS): both tails off, no input tone on bp
reasons: doc/design-notes.md, emmtone_ota} -760 -460 0 0 0.25 0.25 {}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -140 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -700 -110 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -700 -80 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -700 -50 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -700 -20 0 0 {name=p7 lab=nb}
C {devices/ipin.sym} -700 10 0 0 {name=p8 lab=cmc}
C {devices/ipin.sym} -700 40 0 0 {name=p9 lab=cal}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=m_load_n L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=cmc}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {m_load: 16/2, 10 uA (1/5 of the integrator's)} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=m_load_p L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=cmc}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=m_in_p L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=src_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {m_in: lvt 4/1, 10 uA, two 2/1 fingers a side
matched: ABBA, dummies} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=m_in_n L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=src_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 100 0 0 {name=r_deg_1 L=7.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 70 0 0 {name=lr1a lab=src_p}
C {devices/lab_pin.sym} 160 130 0 0 {name=lr1b lab=deg_1}
C {devices/lab_pin.sym} 140 100 0 0 {name=lr1c lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 100 0 0 {name=r_deg_2 L=7.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 70 0 0 {name=lr2a lab=deg_1}
C {devices/lab_pin.sym} 220 130 0 0 {name=lr2b lab=deg_2}
C {devices/lab_pin.sym} 200 100 0 0 {name=lr2c lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 280 100 0 0 {name=r_deg_3 L=7.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 70 0 0 {name=lr3a lab=deg_2}
C {devices/lab_pin.sym} 280 130 0 0 {name=lr3b lab=deg_3}
C {devices/lab_pin.sym} 260 100 0 0 {name=lr3c lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 100 0 0 {name=r_deg_4 L=7.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 70 0 0 {name=lr4a lab=deg_3}
C {devices/lab_pin.sym} 340 130 0 0 {name=lr4b lab=src_n}
C {devices/lab_pin.sym} 320 100 0 0 {name=lr4c lab=vss}
T {r_deg_1..4: 4 x Rs unit in series, 16 kOhm} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=m_tail_p L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l20 lab=src_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 lab=nb_sw}
C {devices/lab_pin.sym} 20 230 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l23 lab=vss}
T {m_tail: 8/2 = nb diode, 10 uA; gates on nb_sw} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=m_tail_n L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l24 lab=src_n}
C {devices/lab_pin.sym} 380 200 0 0 {name=l25 lab=nb_sw}
C {devices/lab_pin.sym} 420 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l27 lab=vss}
T {calibration switch: nb_sw = nb when cal = 0, vss when cal = 1
the tail gates draw no DC current: the switches only settle nb_sw} 740 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=m_cal_pass L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=ls1 lab=nb}
C {devices/lab_pin.sym} 780 100 0 0 {name=ls2 lab=calb}
C {devices/lab_pin.sym} 820 130 0 0 {name=ls3 lab=nb_sw}
C {devices/lab_pin.sym} 820 100 0 0 {name=ls4 lab=vss}
T {m_cal_pass: 1/0.5, nb to the tails' gates; its source at nb (0.64..0.75 V)
lifts its Vt: 61 kOhm at ss, -40 C, 1.62 V (0.42 wide: 188 kOhm);
nb_sw within 1 mV of nb 90..101 ns after cal falls} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=m_cal_off L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=ls5 lab=nb_sw}
C {devices/lab_pin.sym} 780 300 0 0 {name=ls6 lab=cal}
C {devices/lab_pin.sym} 820 330 0 0 {name=ls7 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=ls8 lab=vss}
T {m_cal_off: 0.42/0.5, holds the tails' gates at vss in calibration
(tails 0.5 pA at tt, 23 pA at ff, 85 C, 1.98 V); L = 0.5: it leaks
5 pA from nb in normal mode at ff, 85 C} 860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=m_cal_invp L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=ls9 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=ls10 lab=cal}
C {devices/lab_pin.sym} 820 -170 0 0 {name=ls11 lab=calb}
C {devices/lab_pin.sym} 820 -200 0 0 {name=ls12 lab=vdd}
T {m_cal_invp, m_cal_invn: 0.42/0.5, the local inverter making calb
from cal; static, it drives only m_cal_pass's gate (about 2 fF);
L = 0.5 as the others: one gate-pad geometry in the layout script} 860 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=m_cal_invn L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=ls13 lab=calb}
C {devices/lab_pin.sym} 780 -100 0 0 {name=ls14 lab=cal}
C {devices/lab_pin.sym} 820 -70 0 0 {name=ls15 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=ls16 lab=vss}
