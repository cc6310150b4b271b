cmfb_code: phase margin of each common-mode loop at the corner's searched trim code
* The cmfb testbench's loops and probes (cmfb_frame.inc, cmfb_loops.inc) at the code that the
* trim search picks at 27 C and 1.8 V, then at the corner's own temperature and supply: the
* banks' capacitance lowers each loop's second pole as the code rises, so the margin at the
* code in use is less than at code 0 (design review M1).
.include $ROOT/benches/cmfb_frame.inc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/cmfb_loops.inc
.end
