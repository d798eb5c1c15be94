akispwm at 50 mA, code 0, for the lowest VE at heavy load
.param code = 0
.param iload = 50m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tstop = 30u
* VE at the 50 mA working point
.param ve0 = 0.47
.param dvpos = 0
.include benches/board.inc
.include benches/steady.inc
.end
