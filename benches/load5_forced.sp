akispwm at 5 mA with FORCE_PWM, VPOS 2.5 V
.param code = 5
.param iload = 5m
.param force = 1
.param en_start = 1
.param en_time = 1n
.param tstop = 30u

* working point by corner (ss_cold, ff_hot, tt), VPOS and VE 0.5 us before a set
* tt from the last ten periods of signoff sim signoff/akispwm.toml load5_forced --corner tt --at tstop=40e-6;
* ss_cold and ff_hot are estimates, as no run was made there with this start
.param ve0 = {vdd < 1.7 ? 0.25 : vdd > 1.9 ? 0.30 : 0.2941}
.param dvpos = {vdd < 1.7 ? 8e-3 : vdd > 1.9 ? 10e-3 : 10.25e-3}
.include benches/board.inc
.include benches/steady.inc
.end
