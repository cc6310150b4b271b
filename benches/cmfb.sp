cmfb: phase margin of each common-mode feedback loop (bp and lp), trim code 0
* Each loop is opened between the core's test ports cmc_* (CMFB output) and cmg_*
* (the load gates), which the level above joins, by a 0 V probe: Middlebrook's double
* injection, T = (Tv Ti - 1)/(Tv + Ti + 2), written without the division. The trim pins
* sit at code 0 so that the run needs no trim search: one fixed code at every corner. The
* margin falls as the code rises (the banks' capacitance lowers each loop's second pole):
* cmfb_code reads it at each corner's searched code.
.include $ROOT/benches/cmfb_frame.inc
.include $ROOT/benches/cmfb_loops.inc
.end
