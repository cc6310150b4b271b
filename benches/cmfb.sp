cmfb: phase margin of each common-mode feedback loop (bp and lp), trim code 0
* Each loop is opened between the core's test ports cmc_* (CMFB output) and cmg_*
* (the load gates), which the level above joins, by a 0 V probe: Middlebrook's double
* injection, T = (Tv Ti - 1)/(Tv + Ti + 2), written without the division. Code 0 has
* the least capacitance and so the fastest CM pole.
.include $ROOT/benches/cmfb_frame.inc
.include $ROOT/benches/cmfb_loops.inc
.end
