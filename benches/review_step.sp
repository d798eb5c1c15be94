akispwm load steps of 5 to 6, 20 to 22 and 35 to 40 mA
.param code = 5
.param iload = {load_ma * 1e-3}
.param iload_high = {(load_ma == 5 ? 6 : load_ma == 20 ? 22 : 40) * 1e-3}
.param tstep = 10u
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tstop = 51u

* VE 0.5 us before a set, and VPOS above the EA's balance, by corner (ss_cold, ff_hot, tt)
* 5 mA takes the levels of load5 and 20 mA those of vpos at code 5. The 35 mA levels were
* read over runs of this deck at each corner, the first without its step (signoff sim
* benches/review.toml review_step --corner C --at load_ma=35 --at tstep=1 --at tstop=40e-6),
* as the levels the run was heading for.
.param ve_5 = {vdd < 1.7 ? 0.2929 : vdd > 1.9 ? 0.4815 : 0.3752}
.param ve_20 = {vdd < 1.7 ? 0.340 : vdd > 1.9 ? 0.5283 : 0.4208}
.param ve_35 = {vdd < 1.7 ? 0.3615 : vdd > 1.9 ? 0.552 : 0.4445}
.param dvpos_5 = {vdd < 1.7 ? -0.8e-3 : vdd > 1.9 ? -1.0e-3 : -0.5e-3}
.param dvpos_35 = {vdd < 1.7 ? 2.0e-3 : vdd > 1.9 ? 0.9e-3 : 0.7e-3}
.param ve0 = {load_ma == 5 ? ve_5 : load_ma == 20 ? ve_20 : ve_35}
.param dvpos = {load_ma == 5 ? dvpos_5 : load_ma == 20 ? 0 : dvpos_35}
.param first_pass = 0
.include benches/board.inc

* step on top of the board's load, 1 us edge
istep load_node 0 pwl(0 0 {tstep} 0 {tstep + 1u} {iload_high - iload})

.control
set start_saves = ( xdut.on xdut.ve vpos vdd_pin viload#branch vnom )
.endc
.include benches/start.inc

.control
let on = v(xdut.on)
let ve = v(xdut.ve)
let vdd = v(vdd_pin)
let iload = i(viload)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vdd iload vnom
rusage all
.endc
.end
