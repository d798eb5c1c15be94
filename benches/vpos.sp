akispwm VPOS accuracy at 20 mA
.param code = {dim}
.param iload = 20m
.param force = 0
.param en_start = 0
.param en_time = 1n
.param tfirst = 1.7u
.param tstop = 40u
* VE at the 20 mA working point
.param ve0 = 0.43
.include benches/board.inc
.include benches/steady.inc
.end
