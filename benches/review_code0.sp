akispwm at 50 mA, code 0, for the lowest VE at heavy load
.param code = 0
.param iload = 50m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param first_pass = 0
.param tstop = 30u

* VE 0.5 us before a set, and VPOS above the EA's balance, by corner (ss_cold, ff_hot, tt)
* Read over the runs signoff sim benches/review.toml review_code0 --corner C --at vbat=4.2,
* as the levels the run was heading for. At ss_cold VPOS settles about 1 % under its code
* (design notes, VPOS low at ss_cold near the upper clamp).
.param ve0 = {vdd < 1.7 ? 0.406 : vdd > 1.9 ? 0.5647 : 0.4739}
.param dvpos = {vdd < 1.7 ? 4.7e-3 : vdd > 1.9 ? 2.6e-3 : 1.2e-3}
.include benches/board.inc
.include benches/steady.inc
.end
