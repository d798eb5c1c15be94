akispwm at 5 mA in SPWM, VPOS 2.5 V
.param code = 5
.param iload = 5m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tstop = 50u

* working point by corner (ss_cold, ff_hot, tt), VPOS and VE 0.5 us before a set
* tt from the last ten periods of signoff sim signoff/akispwm.toml load5 --corner tt --at tstop=80e-6;
* ss_cold and ff_hot from signoff sim signoff/akispwm.toml load5 --corner C, run three times
* (70, 50 and 50 us), each from where the run before was heading; from these values
* both settle within 0.35 mV
.param ve0 = {vdd < 1.7 ? 0.293 : vdd > 1.9 ? 0.4795 : 0.3754}
.param dvpos = {vdd < 1.7 ? -0.8e-3 : vdd > 1.9 ? -0.2e-3 : -1.75e-3}
.include benches/board.inc
.include benches/steady.inc
.end
