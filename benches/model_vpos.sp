model converter at 20 mA and code 5, as the vpos bench
.param dim = 5
.param code = {dim}
.param iload = 20m
.param force = 0
.param first_pass = 0
.param en_start = 1
.param en_time = 1n
.param tstop = 20e-6
.include benches/vpos_start.inc
.include benches/board.inc
.include benches/steady.inc
.end
