core_pole: each integrator's lag pole in the drawn core alone, at code 14
* The bias comes from the testbench, as the bias block makes it: 10 uA into an 8/2 diode
* (nb) and vcm at 1.0 V. Same frame, post script and figures as pole.
vdd vdd 0 {vdd}
.include $ROOT/spice/emmtone_core.spice
.include $ROOT/benches/trim_pins.inc
iref vdd pnb 10u
xnb pnb pnb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vvcm pvcm 0 1.0
.control
alter vcode dc=14
.endc
.include $ROOT/benches/pole_frame.inc
.end
