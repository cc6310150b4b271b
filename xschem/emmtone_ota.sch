v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {emmtone_ota: integrator OTA (gm1, gm2), split-tail degenerated
gm_eff = 1/(1/gm + Rs/2); 100 uA at tt, 1.62..1.98 V
A 33..35 dB in place, lag pole 2.3..9.3 GHz (pole testbench)
reasons: doc/design-notes.md, emmtone_ota} -760 -460 0 0 0.25 0.25 {}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -140 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -700 -110 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -700 -80 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -700 -50 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -700 -20 0 0 {name=p7 lab=nb}
C {devices/ipin.sym} -700 10 0 0 {name=p8 lab=cmc}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=m_load_n L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=cmc}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {m_load: 80/2 (8 x 10), 50 uA, |Vgs| 1.21 V
matched: ABBA, dummies} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=m_load_p L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=cmc}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=m_in_p L=1 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=src_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {m_in: lvt 30/1 (6 x 5), 50 uA, near weak inversion
matched: ABBA, dummies} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=m_in_n L=1 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=src_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 100 0 0 {name=r_deg L=7.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l17 lab=src_p}
C {devices/lab_pin.sym} 200 130 0 0 {name=l18 lab=src_n}
C {devices/lab_pin.sym} 180 100 0 0 {name=l19 lab=vss}
T {r_deg: Rs 4.0 kOhm (0p69, 7.4 um), gm Rs/2 ~ 1
no DC across it (split tail)} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=m_tail_p L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l20 lab=src_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l23 lab=vss}
T {m_tail: 40/2 = 5 x nb diode, 50 uA
matched: ABBA, dummies} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=m_tail_n L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l24 lab=src_n}
C {devices/lab_pin.sym} 380 200 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=m_by_p L=0.5 W=4 nf=2 mult=1 ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'" as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l28 lab=outn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l30 lab=src_p}
C {devices/lab_pin.sym} 20 400 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=m_by_n L=0.5 W=4 nf=2 mult=1 ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'" as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l32 lab=outp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 420 430 0 0 {name=l34 lab=src_n}
C {devices/lab_pin.sym} 420 400 0 0 {name=l35 lab=vss}
T {m_by: lvt 4/0.5 (2 x 2), gate nb, beside m_in (same drain, same source):
off in use (src 0.29..0.40 V, <= 0.12 uA); when the input CM falls until src
nears the tail's Vdsat, it takes the tail's current from the same output, so the
node on the outputs keeps its pull-down (design review M1). Small, for src's
capacitance (a lead) and nb's coupling to the CM (the CM loops' margin)} 60 440 0 0 0.2 0.2 {}
