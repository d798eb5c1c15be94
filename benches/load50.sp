akispwm at 50 mA, VPOS 2.5 V
.param code = 5
.param iload = 50m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tstop = 30u

* working point by corner (ss_cold, ff_hot, tt), VPOS and VE 0.5 us before a set
* tt from the last ten periods of signoff sim signoff/akispwm.toml load50 --corner tt --at tstop=40e-6;
* ff_hot from the last ten periods of the same bench there with --at tstop=45e-6, and
* ss_cold from four runs of it there (45 us, then 30 us), each from where the run before
* was heading; from these values both settle within 0.48 mV
.param ve0 = {vdd < 1.7 ? 0.4035 : vdd > 1.9 ? 0.598 : 0.4899}
.param dvpos = {vdd < 1.7 ? -21.5e-3 : vdd > 1.9 ? 5.1e-3 : 1.96e-3}
.include benches/board.inc
.include benches/steady.inc
.end
