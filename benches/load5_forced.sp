akispwm at 5 mA with FORCE_PWM, VPOS 2.5 V
.param code = 5
.param iload = 5m
.param force = 1
.param en_start = 1
.param en_time = 1n
.param tstop = 30u

* working point by corner (ss_cold, ff_hot, tt), VPOS and VE 0.5 us before a set
* tt from the last ten periods of signoff sim signoff/akispwm.toml load5_forced --corner tt --at tstop=40e-6;
* ss_cold from the last ten periods of the same bench there with --at tstop=45e-6, and
* ff_hot from the same run at ff_hot, moved toward where it was heading; from these
* values both settle within 0.35 mV
.param ve0 = {vdd < 1.7 ? 0.217 : vdd > 1.9 ? 0.397 : 0.2941}
.param dvpos = {vdd < 1.7 ? 11.8e-3 : vdd > 1.9 ? -2e-3 : 10.25e-3}
.include benches/board.inc
.include benches/steady.inc
.end
