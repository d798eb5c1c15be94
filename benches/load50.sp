akispwm at 50 mA, VPOS 2.5 V
.param code = 5
.param iload = 50m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tstop = 30u

* working point by corner (ss_cold, ff_hot, tt), VPOS and VE 0.5 us before a set
* tt from the last ten periods of signoff sim signoff/akispwm.toml load50 --corner tt --at tstop=40e-6;
* ss_cold from the same run at ss_cold, whose VPOS was still falling, and ff_hot from an
* earlier 30 us run that had not settled
.param ve0 = {vdd < 1.7 ? 0.392 : vdd > 1.9 ? 0.554 : 0.4899}
.param dvpos = {vdd < 1.7 ? -13e-3 : vdd > 1.9 ? 3e-3 : 1.96e-3}
.include benches/board.inc
.include benches/steady.inc
.end
