akispwm at 50 mA, VPOS 2.5 V
.param code = 5
.param iload = 50m
.param force = 0
.param en_start = 0
.param en_time = 1n
.param tfirst = 0.5u
.param tstop = 30u
* VE at the 50 mA working point
.param ve0 = 0.492
.include benches/board.inc
.include benches/steady.inc
.end
