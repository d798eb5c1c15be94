akispwm at 5 mA with FORCE_PWM, VPOS 2.5 V
.param code = 5
.param iload = 5m
.param force = 1
.param en_start = 0
.param en_time = 1n
.param tfirst = 0.5u
.param tstop = 40u
* working point by corner (ss_cold, ff_hot, tt) from the end of the runs
* signoff sim signoff/akispwm.toml load5_forced --corner C (30 us), which had not settled;
* tt keeps the value of the earlier circuit, as no run was made there
.param ve0 = {vdd < 1.7 ? 0.246 : vdd > 1.9 ? 0.382 : 0.34}
.param dvpos = {vdd < 1.7 ? 27e-3 : vdd > 1.9 ? -8e-3 : -1.5e-3}
.include benches/board.inc
.include benches/steady.inc
.end
