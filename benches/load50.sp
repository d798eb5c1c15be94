akispwm at 50 mA, VPOS 2.5 V
.param code = 5
.param iload = 50m
.param force = 0
.param en_start = 0
.param en_time = 1n
.param tfirst = 0.5u
.param tstop = 30u
* working point by corner (ss_cold, ff_hot, tt) from the end of the runs
* signoff sim signoff/akispwm.toml load50 --corner C (26 us); tt had not settled
.param ve0 = {vdd < 1.7 ? 0.402 : vdd > 1.9 ? 0.563 : 0.499}
.param dvpos = {vdd < 1.7 ? 0 : vdd > 1.9 ? -13e-3 : -2.8e-3}
.include benches/board.inc
.include benches/steady.inc
.end
