cal_off: supply current of the calibration's cells in normal mode (cal = 0, kick = 0)
* emmtone_negm and emmtone_cmp as the top joins them, on a supply of their own (vcells, at
* the corner's vdd), nb from the bias, bp and lp held at 1.0 V, osc loaded by 20 fF.
* ioff_ua is the current from vcells plus what the cells draw from the held nodes,
* averaged over 1 us of a transient (an idle current is never read from .op alone).
vdd vdd 0 {vdd}
vcells vddc 0 {vdd}
x_bias vdd 0 nb vcm emmtone_bias
vbp bp 0 1.0
vbn bn 0 1.0
vlp lp 0 1.0
vln ln 0 1.0
x_negm vddc 0 bp bn nb 0 0 emmtone_negm
x_cmp vddc 0 lp ln nb 0 osc emmtone_cmp
cl_osc osc 0 20f
.control
tran 10n 2u 0 10n
let inodes = abs(i(vbp)) + abs(i(vbn)) + abs(i(vlp)) + abs(i(vln))
let itot = -i(vcells) + inodes
meas tran ioff avg itot from=1u to=2u
let ioff_ua = ioff*1e6
echo "ioff_ua = $&ioff_ua"
.endc
.end
