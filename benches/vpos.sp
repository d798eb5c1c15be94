akispwm VPOS accuracy at 20 mA
.param code = {dim}
.param iload = 20m
.param force = 0
.param en_start = 0
.param en_time = 1n
.param tfirst = 1.7u
.param tstop = 30u
* working point by corner (ss_cold, ff_hot, tt) from the end of the runs
* signoff sim signoff/akispwm.toml vpos --corner C --at dim=5 (26 us); ss_cold and ff_hot had not settled
.param ve0 = {vdd < 1.7 ? 0.336 : vdd > 1.9 ? 0.53 : 0.423}
.param dvpos = {vdd < 1.7 ? 27e-3 : vdd > 1.9 ? -12e-3 : 0}
.include benches/board.inc
.include benches/steady.inc
.end
