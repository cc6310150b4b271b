v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {emmtone_cmp: calibration comparator. Squares the oscillation on lp (inp/inn = lpp/lpn, 30..50 mV peak differential,
CM 0.95..1.05 V, 7..13 MHz) into out, 1.8 V CMOS for the calibration logic; continuous time, no clock.
out = 1 when inp > inn. cal = 1: on, 16.3 uA at tt at zero input, 17.3 uA at 30 mV, 10 MHz (9.2..32.9 uA over 8 corners). cal = 0: tails to vss, out low, <= 0.15 uA.
Chain: lvt pair on diode loads (gain about 1.4, small swing: little kickback) -> mirrors -> o2 (rail to rail) -> o1 -> out.
Hysteresis: m_h1..4 sink 1/32 of the tail's units (0.22 uA at tt) from side b (o1 high) or side a (o3 high): trip at +-dI/gm, 4.1..7.5 mV over 8 corners.
Power-up low, no edge: o2 held low and out gated by hold (cal delayed about 130 ns), so the hysteresis current starts on side b.
Input C 6.2..6.6 fF on, 2.3..2.4 fF off a side (large signal, 30 mV peak, 10 MHz); delay 4.6..11.2 ns at 30 mV.
Open: random offset sigma 14.6 mV at tt (the kit's mismatch, 16 seeds), mostly the lvt loads and mirrors.
Reasons and runs: doc/design-notes.md, emmtone_cmp.} -760 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -140 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -700 -110 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -700 -80 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} -700 -50 0 0 {name=p6 lab=cal}
C {devices/opin.sym} -700 -20 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=m_en L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nbl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=cal}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {m_en 1/0.15: passes nb to nbl, the local tail line, in calibration} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=m_dis L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=nbl}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=calb}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {m_dis 1/0.15: nbl to vss when off (every tail off, leakage only)} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=m_tail L=2 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l11 lab=nbl}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
T {m_tail 8 x 1/2 units: 8.9 uA at tt from nb (8/2 diode, 10 uA);
units of the hysteresis source's size, so the ratio holds} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=m_h1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l13 lab=hs1}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l15 lab=nbl}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=vss}
T {m_h1..4: four 1/2 units in series = 1/32 of m_tail
(0.22 uA at tt): the hysteresis current} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=m_h2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=hs2}
C {devices/lab_pin.sym} 20 290 0 0 {name=l18 lab=hs1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l19 lab=nbl}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {m_h2: hysteresis stack} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=m_h3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=l21 lab=hs3}
C {devices/lab_pin.sym} 720 290 0 0 {name=l22 lab=hs2}
C {devices/lab_pin.sym} 680 260 0 0 {name=l23 lab=nbl}
C {devices/lab_pin.sym} 720 260 0 0 {name=l24 lab=vss}
T {m_h3: hysteresis stack} 760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=m_h4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l25 lab=hs}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l26 lab=hs3}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l27 lab=nbl}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l28 lab=vss}
T {m_h4: hysteresis stack} 1460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 260 0 0 {name=m_in_p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l29 lab=da}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l32 lab=vss}
T {m_in_p lvt 2/0.5: 4.4 uA, gm 74 uS at tt; lvt for the tail's Vds at
CM 0.95 V, 1.62 V; 1 um^2 keeps C on - C off at 4 fF; matched pair, common centroid} 2160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=m_in_n L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l33 lab=db}
C {devices/lab_pin.sym} 20 550 0 0 {name=l34 lab=tail}
C {devices/lab_pin.sym} -20 520 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 20 520 0 0 {name=l36 lab=vss}
T {m_in_n lvt 2/0.5: matched with m_in_p} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=m_hs_a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 0 {name=l37 lab=da}
C {devices/lab_pin.sym} 720 550 0 0 {name=l38 lab=hs}
C {devices/lab_pin.sym} 680 520 0 0 {name=l39 lab=o3}
C {devices/lab_pin.sym} 720 520 0 0 {name=l40 lab=vss}
T {m_hs_a: hysteresis current to side a while out is high} 760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=m_hs_b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l41 lab=db}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l42 lab=hs}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l43 lab=o1}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l44 lab=vss}
T {m_hs_b: to side b while out is low (and at power-up)} 1460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 520 0 0 {name=m_ld_a L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l45 lab=da}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l47 lab=da}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l48 lab=vdd}
T {m_ld_a lvt 4/0.5 diode: da 1.28 V at tt, 0.93 V at ss_cold
(the pair keeps 0.6 V); diode: da and db swing little} 2160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=m_ld_b L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l49 lab=db}
C {devices/lab_pin.sym} 20 750 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l51 lab=db}
C {devices/lab_pin.sym} 20 780 0 0 {name=l52 lab=vdd}
T {m_ld_b: matched with m_ld_a} 60 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 780 0 0 {name=m_o_a L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 810 0 0 {name=l53 lab=o2}
C {devices/lab_pin.sym} 720 750 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 680 780 0 0 {name=l55 lab=da}
C {devices/lab_pin.sym} 720 780 0 0 {name=l56 lab=vdd}
T {m_o_a 2/0.5: half of side a's current to o2} 760 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 780 0 0 {name=m_o_b L=0.5 W=2.06 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l57 lab=mb}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l59 lab=db}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l60 lab=vdd}
T {m_o_b 2.06/0.5: half of side b's, 3 % more than m_o_a on purpose:
about 1 mV for low at zero input, inside the hysteresis (power-up state)} 1460 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=m_mn_d L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l61 lab=mb}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l63 lab=mb}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l64 lab=vss}
T {m_mn_d 2/2: mirror diode, 3.5 uA at tt; L = 2 for the mirror's accuracy} 2160 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=m_mn_o L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l65 lab=o2}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l67 lab=mb}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l68 lab=vss}
T {m_mn_o 2/2: side b's current out of o2} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=m_o2off L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l69 lab=o2}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 680 1040 0 0 {name=l71 lab=hold}
C {devices/lab_pin.sym} 720 1040 0 0 {name=l72 lab=vss}
T {m_o2off 1/0.15: o2 low while hold is high (off, and 130 ns after cal rises)} 760 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1040 0 0 {name=m_ib_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l73 lab=calb}
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l75 lab=cal}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l76 lab=vdd}
T {m_ib_p/n: calb = not cal} 1460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=m_ib_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l77 lab=calb}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l79 lab=cal}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l80 lab=vss}
T {m_ib_n} 2160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=m_hd_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l81 lab=hold}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l83 lab=cal}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l84 lab=vdd}
T {m_hd_p 1/0.15: hold rises within 1 ns when cal falls} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=m_hd_n L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l85 lab=hold}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l87 lab=cal}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l88 lab=vss}
T {m_hd_n 0.42/16: hold falls slowly when cal rises (about 130 ns,
while the tails and mirrors start)} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=m_hd_c L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l91 lab=hold}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l92 lab=vss}
T {m_hd_c 8/4: MOS capacitor on hold (about 0.3 pF)} 1460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=m_i1_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l93 lab=o1}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l95 lab=o2}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l96 lab=vdd}
T {m_i1_p/n: first inverter, o1 = not o2; threshold about 0.8 V at tt} 2160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=m_i1_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l97 lab=o1}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l99 lab=o2}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l100 lab=vss}
T {m_i1_n} 60 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1560 0 0 {name=m_i3_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1590 0 0 {name=l101 lab=o3}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 680 1560 0 0 {name=l103 lab=o1}
C {devices/lab_pin.sym} 720 1560 0 0 {name=l104 lab=vdd}
T {m_i3_p/n: o3 = not o1, steers the hysteresis current to side a} 760 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=m_i3_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l105 lab=o3}
C {devices/lab_pin.sym} 1420 1590 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l107 lab=o1}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l108 lab=vss}
T {m_i3_n} 1460 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=m_no_p1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1590 0 0 {name=l109 lab=nx}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l111 lab=hold}
C {devices/lab_pin.sym} 2120 1560 0 0 {name=l112 lab=vdd}
T {m_no_*: out = nor(o1, hold): low when off; 3/0.15 pull-up pair
for 20 fF under 1 ns at ss_cold} 2160 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=m_no_p2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l113 lab=out}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l114 lab=nx}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l115 lab=o1}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l116 lab=vdd}
T {m_no_p2} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1820 0 0 {name=m_no_n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1790 0 0 {name=l117 lab=out}
C {devices/lab_pin.sym} 720 1850 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 680 1820 0 0 {name=l119 lab=o1}
C {devices/lab_pin.sym} 720 1820 0 0 {name=l120 lab=vss}
T {m_no_n1} 760 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1820 0 0 {name=m_no_n2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l121 lab=out}
C {devices/lab_pin.sym} 1420 1850 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l123 lab=hold}
C {devices/lab_pin.sym} 1420 1820 0 0 {name=l124 lab=vss}
T {m_no_n2} 1460 1760 0 0 0.2 0.2 {}
