akispwm at 50 mA, VPOS 2.5 V
.param code = 5
.param iload = 50m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param first_pass = 0
.param tstop = 20u

* VE 0.5 us before a set, and VPOS above the EA's balance, by corner (ss_cold, ff_hot, tt)
* Read over the runs signoff sim signoff/akispwm.toml load50 --corner C, 0.5 us before
* each set, as the levels the run was heading for.
.param ve0 = {vdd < 1.7 ? 0.402 : vdd > 1.9 ? 0.6045 : 0.498}
.param dvpos = {vdd < 1.7 ? 3.1e-3 : vdd > 1.9 ? 1.8e-3 : 2.8e-3}
.include benches/board.inc
.include benches/steady.inc
.end
