akispwm VPOS accuracy at 20 mA
.param code = {dim}
.param iload = 20m
.param force = 0
.param en_start = 1
.param en_time = 1n
* A mismatch sample starts VE up to 5 mV off its level, so it runs 4 us longer.
.param tstop = {MC_MM_SWITCH > 0.5 ? 24e-6 : 20e-6}

.include benches/vpos_start.inc
.include benches/board.inc
.include benches/steady.inc
.end
