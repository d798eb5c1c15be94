akispwm at 5 mA in SPWM, VPOS 2.5 V
.param code = 5
.param iload = 5m
.param force = 0
.param en_start = 0
.param en_time = 1n
.param tfirst = 1.2u
.param tstop = 50u
* working point by corner (ss_cold, ff_hot, tt) from the end of the runs
* signoff sim signoff/akispwm.toml load5 --corner C (45 us), which had not settled;
* the ff_hot values are estimates, as that run gave only two periods
.param ve0 = {vdd < 1.7 ? 0.296 : vdd > 1.9 ? 0.45 : 0.372}
.param dvpos = {vdd < 1.7 ? 20e-3 : vdd > 1.9 ? -10e-3 : -1.5e-3}
.include benches/board.inc
.include benches/steady.inc
.end
