akispwm with FORCE_PWM at light load
.param code = 5
.param iload = {load_ma * 1e-3}
.param force = 1
.param en_start = 0
.param en_time = 50n
.param tstop = 150u
* VE just above VC0, where the skip begins
.param ve0 = 0.25
.include benches/board.inc

.ic v(vpos)={2.0 + 0.1 * code} v(vcap)={2.0 + 0.1 * code} v(xdut.ve)={ve0}
* Gear and device bypass, steps up to the print step, as in the steady-state benches
.option method=gear bypass=1
.tran 10n {tstop}
.control
save xdut.on xdut.ve vpos vdd_pin vnom
run
let on = v(xdut.on)
let ve = v(xdut.ve)
let vdd = v(vdd_pin)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vdd vnom
.endc
.end
