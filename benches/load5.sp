akispwm at 5 mA in SPWM, VPOS 2.5 V
.param code = 5
.param iload = 5m
.param force = 0
.param en_start = 0
.param en_time = 1n
.param tfirst = 1.2u
.param tstop = 50u
* VE at the 5 mA working point
.param ve0 = 0.372
.include benches/board.inc
.include benches/steady.inc
.end
