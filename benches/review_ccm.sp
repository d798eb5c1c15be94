akispwm at 50 mA near the DCM boundary
.param code = {dim}
.param iload = 50m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tstop = 40u

* VE 0.5 us before a set, and VPOS above the EA's balance, by corner (ss_cold, ff_hot, tt) and code
* Read over the runs signoff sim benches/review.toml review_ccm --corner C --at vbat=3.3
* --at dim=6,7 as the levels the run was heading for, at ss_cold code 7 over a 120 us run. There
* the secant stops at its 50 mV limit, and VPOS settles about 2 % under its code.
.param ve_6 = {vdd < 1.7 ? 0.396 : vdd > 1.9 ? 0.662 : 0.507}
.param ve_7 = {vdd < 1.7 ? 0.427 : vdd > 1.9 ? 0.680 : 0.522}
.param dvpos_6 = {vdd < 1.7 ? -0.4e-3 : vdd > 1.9 ? 3.6e-3 : 2.1e-3}
.param dvpos_7 = {vdd < 1.7 ? 0.2e-3 : vdd > 1.9 ? 3.8e-3 : 1.3e-3}
.param ve0 = {code == 6 ? ve_6 : ve_7}
.param dvpos = {code == 6 ? dvpos_6 : dvpos_7}
.param first_pass = 0
.include benches/board.inc

* il is the inductor's terminal current, core-loss resistor included
.control
set start_saves = ( xdut.on xdut.ve vpos vdd_pin vbat_pin lout#branch sw l_mid vnom )
.endc
.include benches/start.inc

.control
let on = v(xdut.on)
let ve = v(xdut.ve)
let vdd = v(vdd_pin)
let vbat = v(vbat_pin)
let il = i(lout) + (v(sw) - v(l_mid)) / 590
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vdd vbat il vnom
rusage all
.endc
.end
