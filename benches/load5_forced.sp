akispwm at 5 mA with FORCE_PWM, VPOS 2.5 V
.param code = 5
.param iload = 5m
.param force = 1
.param en_start = 0
.param en_time = 1n
.param tfirst = 0.5u
.param tstop = 40u
* VE at the 5 mA working point on the fixed clock
.param ve0 = 0.34
.include benches/board.inc
.include benches/steady.inc
.end
