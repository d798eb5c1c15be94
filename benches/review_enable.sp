akispwm enable after 50 us low at 5 mA
.param code = 5
.param iload = 5m
.param force = 0
.param en_start = 0
.param en_time = 50u
.param tstop = 90u
.include benches/board.inc

* Start VPOS at its code and leave VE to the park, which holds it while EN is low
.ic v(vpos)={2.0 + 0.1 * code} v(vcap)={2.0 + 0.1 * code}
* Gear, KLU and device bypass, steps up to 5 ns, as in the steady-state benches
.option method=gear klu bypass=1 itl1=400
.tran 10n {tstop} 0 5n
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
rusage all
.endc
.end
