* pole_cal_cells.inc: the calibration's cells on the pole frame's second core, off (normal
* mode), as the top joins them: negm on its bp, the comparator on its lp, so that the
* in-place fits see every load on the integrating nodes (pole.sp, pole_code.sp, the model
* testbench). core_pole.sp (the core alone, signed off drawn) has no such cells.
xp_negm vdd 0 pbp pbn pnb 0 0 emmtone_negm
xp_cmp vdd 0 plp pln pnb 0 posc emmtone_cmp
cp_osc posc 0 20f
