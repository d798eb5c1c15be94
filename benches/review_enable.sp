akispwm enable after 50 us low at 5 mA
.param code = 5
.param iload = 5m
.param force = 0
.param en_start = 0
.param en_time = 50u
.param tstop = 90u
* VE at its park level, which holds it while EN is low
.param ve0 = 0.29
.include benches/board.inc

.ic v(vpos)={2.0 + 0.1 * code} v(vcap)={2.0 + 0.1 * code} v(xdut.ve)={ve0}
* Gear and device bypass, steps up to the print step, as in the steady-state benches
.option method=gear bypass=1
.tran 10n {tstop}
.control
save xdut.on xdut.ve vpos vdd_pin en vnom
run
let on = v(xdut.on)
let ve = v(xdut.ve)
let vdd = v(vdd_pin)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vdd en vnom
.endc
.end
