akispwm with FORCE_PWM at light load
.param code = 5
.param iload = {load_ma * 1e-3}
.param force = 1
.param en_start = 1
.param en_time = 1n
.param tstop = 150u

* VE 0.5 us before a CLK edge by corner (ss_cold, ff_hot, tt) and load
* Read over the runs signoff sim benches/review.toml review_skip --corner C --at load_ma=L,
* started with VE at VC0, at 0.5 mA at tt and ff_hot over 450 us (--at tstop=450e-6). With no
* load VE stays within 10 mV of VC0. At 0.5 mA, with a pulse at every CLK edge, it settles
* 37 mV above VC0 at tt and 121 mV above at ff_hot, after 200 and 290 us from VC0.
.param ve_idle = {vdd < 1.7 ? 0.1564 : vdd > 1.9 ? 0.272 : 0.2036}
.param ve_light = {vdd < 1.7 ? 0.1653 : vdd > 1.9 ? 0.3924 : 0.2398}
.param ve0 = {load_ma < 0.25 ? ve_idle : ve_light}
.param dvpos = 0
.param first_pass = 0
.include benches/board.inc

.control
set start_saves = ( xdut.on xdut.ve vpos vdd_pin vnom )
.endc
.include benches/start.inc

.control
let on = v(xdut.on)
let ve = v(xdut.ve)
let vdd = v(vdd_pin)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vdd vnom
rusage all
.endc
.end
