akispwm at 5 mA in SPWM, VPOS 2.5 V
.param code = 5
.param iload = 5m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param first_pass = 0
.param tstop = 50u

* VE 0.5 us before a set, and VPOS above the EA's balance, by corner (ss_cold, ff_hot, tt)
* Read over the runs signoff sim signoff/akispwm.toml load5 --corner C, 0.5 us before
* each set, as the levels the run was heading for.
.param ve0 = {vdd < 1.7 ? 0.2929 : vdd > 1.9 ? 0.4815 : 0.3752}
.param dvpos = {vdd < 1.7 ? -0.8e-3 : vdd > 1.9 ? -1.0e-3 : -0.5e-3}
.include benches/board.inc
.include benches/steady.inc
.end
