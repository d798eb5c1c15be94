akispwm load steps of 5 to 6, 20 to 22 and 35 to 40 mA
.param code = 5
.param iload = {load_ma * 1e-3}
.param iload_high = {(load_ma == 5 ? 6 : load_ma == 20 ? 22 : 40) * 1e-3}
.param tstep = 10u
.param force = 0
.param en_start = 0
.param en_time = 50n
.param tstop = 51u
* VE at the lower load's working point
.param ve0 = {load_ma == 5 ? 0.36 : load_ma == 20 ? 0.40 : 0.45}
.include benches/board.inc

* step on top of the board's load, 1 us edge
istep load_node 0 pwl(0 0 {tstep} 0 {tstep + 1u} {iload_high - iload})

.ic v(vpos)={2.0 + 0.1 * code} v(vcap)={2.0 + 0.1 * code} v(xdut.ve)={ve0}
* Gear and device bypass, steps up to the print step, as in the steady-state benches
.option method=gear bypass=1
.tran 10n {tstop}
.control
save xdut.on xdut.ve vpos vdd_pin viload#branch vnom
run
let on = v(xdut.on)
let ve = v(xdut.ve)
let vdd = v(vdd_pin)
let iload = i(viload)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vdd iload vnom
.endc
.end
