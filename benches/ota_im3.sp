ota_im3: two-tone IM3 of the integrator OTA alone, and its slew ratio (F1 record)
* The OTA's outputs are held at 1.0 V; its load gates share cmc with a replica on its
* own CMFB and 4 pF nodes, so the load current is what the core sets. slew_ratio_v =
* I_max/gm from a DC sweep of the differential input. Schematic leaves; no row.
vdd vdd 0 {vdd}
* the leaves' schematics: emmtone_core, which holds them, is signed off drawn
.include $ROOT/build/netlist/emmtone_ota.spice
.include $ROOT/build/netlist/emmtone_cmfb.spice
x_bias vdd 0 nb vcm emmtone_bias
vcm_in cmin 0 1.0
x_ref vdd 0 cmin cmin rp rn nb cmc emmtone_ota
x_ref_cmfb vdd 0 rp rn vcm nb cmc emmtone_cmfb
c_rp rp 0 4p
c_rn rn 0 4p
vtp tone_p 0 dc 1.0 sin(1.0 12.5m 9.8e6)
vtp2 t2p tone_p sin(0 12.5m 10.2e6)
vtn tone_n 0 dc 1.0 sin(1.0 -12.5m 9.8e6)
vtn2 t2n tone_n sin(0 -12.5m 10.2e6)
* a differential DC input for the slew-ratio sweep, 0 V in the transient
vdm ndm 0 0
evp src_p t2p ndm 0 0.5
evn src_n t2n ndm 0 -0.5
rsp src_p inp 1k
rsn src_n inn 1k
x_dut vdd 0 inp inn op on nb cmc emmtone_ota
vop op 0 1.0
von on 0 1.0
.control
dc vdm -0.6 0.6 0.002
let idm = i(vop) - i(von)
let gdm = deriv(idm)
meas dc gm0 find gdm at=0
let imax = vecmax(abs(idm))
let slew_ratio_v = imax/abs(gm0)
echo "slew_ratio_v = $&slew_ratio_v"
tran 0.25n 6u 0 0.25n
let iout = i(vop) - i(von)
wrdata ota_im3.txt iout
.endc
.end
