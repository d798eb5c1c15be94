akispwm at 50 mA near the DCM boundary
.param code = {dim}
.param iload = 50m
.param force = 0
.param en_start = 0
.param en_time = 50n
.param tstop = 40u
* VE near the 50 mA working point, a little high for the low battery
.param ve0 = 0.52
.include benches/board.inc

.ic v(vpos)={2.0 + 0.1 * code} v(vcap)={2.0 + 0.1 * code} v(xdut.ve)={ve0}
* Gear and device bypass, steps up to the print step, as in the steady-state benches
.option method=gear bypass=1
.tran 10n {tstop}

* il is the inductor's terminal current, core-loss resistor included
.control
save xdut.on xdut.ve vpos vdd_pin vbat_pin lout#branch sw l_mid vnom
run
let on = v(xdut.on)
let ve = v(xdut.ve)
let vdd = v(vdd_pin)
let vbat = v(vbat_pin)
let il = i(lout) + (v(sw) - v(l_mid)) / 590
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vdd vbat il vnom
.endc
.end
