akispwm load step 5 to 6 mA
.param code = 5
.param iload = 5m
.param iload_high = 6m
.param tstep = 10u
.param force = 0
.param en_start = 0
.param en_time = 50n
.param tstop = 51u
* VE at the 5 mA working point
.param ve0 = 0.36
.include benches/board.inc

* step on top of the board's load, 1 us edge
istep load_node 0 pwl(0 0 {tstep} 0 {tstep + 1u} {iload_high - iload})

.ic v(vpos)={2.0 + 0.1 * code} v(vcap)={2.0 + 0.1 * code} v(xdut.ve)={ve0}
.option method=gear trtol=1
* The step limit keeps ngspice from setting the standard-cell flops without a clock edge.
.tran 1n {tstop}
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
