v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {emmtone_ota: integrator OTA (gm1, gm2), fully differential, non-inverting:
i(outp) - i(outn) into the load = gm_eff (v(inp) - v(inn)).
Split-tail source-degenerated lvt pair, PMOS current-source loads whose gates (cmc)
belong to the node's CMFB. Supply 1.62..1.98 V, 100 uA (2 x 50 uA tails) at tt.
Sized for: gm_eff = 1/(1/gm + Rs/2), Rs/2 = 2k (F1),
A >= 40 dB at tt, excess-phase pole >= 600 MHz, per-OTA IM3 <= -60 dBc at 27 mV
peak a tone, input and output CM 1.0 V.} -760 -460 0 0 0.25 0.25 {}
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
T {m_load_n, m_load_p: 80/2 (8 x 10), 50 uA; L = 2 for ro; W so that |Vgs| ~1.21 V at tt
keeps cmc >= 0.3 V where the constant-gm current doubles (ss, low R, 85 C, 1.62 V:
design review C1). |Vds| >= 0.6 V at 1.62 V. Matched pair: ABBA over BAAB, dummies.} 60 -260 0 0 0.2 0.2 {}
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
T {m_in_p, m_in_n: lvt 30/1 (6 x 5), 50 uA, near weak inversion: gm rises with T
against Rs's TC (fc drift, design notes emmtone_bias 3), and the low Vgs leaves the tail
its Vds at the C1 crossing; 40/1 cost IM3 where the current is least (C3).
L = 1 keeps the lag pole above 1 GHz. Matched pair: ABBA with dummies.} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=m_in_n L=1 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=src_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 100 0 0 {name=r_deg L=7.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l17 lab=src_p}
C {devices/lab_pin.sym} 200 130 0 0 {name=l18 lab=src_n}
C {devices/lab_pin.sym} 180 100 0 0 {name=l19 lab=vss}
T {r_deg: Rs = 4.0 kOhm (0p69, 7.4 um) between the sources, no DC across it (split tail).
gm Rs/2 ~ 1: halves gm, cuts the pair's third-order term (F1),
and gm_eff follows the same res_high_po as the bias.} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=m_tail_p L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l20 lab=src_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l23 lab=vss}
T {m_tail_p, m_tail_n: 40/2, 5 x the nb diode (8/2 at 10 uA) = 50 uA;
Vdsat ~0.2 V, Vds >= 0.3 V at every corner and crossing. Matched: ABBA, dummies.} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=m_tail_n L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l24 lab=src_n}
C {devices/lab_pin.sym} 380 200 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l27 lab=vss}
