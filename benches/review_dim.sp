akispwm DIM_P step from code 5 to 2 and back at 20 mA
.param code = 5
.param iload = 20m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tdown = 10u
.param tup = 230u
.param tstop = 330u

* VE 0.5 us before a set at code 5 and 20 mA by corner (ss_cold, ff_hot, tt), from vpos
.param ve0 = {vdd < 1.7 ? 0.340 : vdd > 1.9 ? 0.5283 : 0.4208}
.param dvpos = 0
.param first_pass = 0
.include benches/board.inc

* override the DIM_P pins through their 1 kohm source resistors: 101 to 010 and back
idim2 dim2 0 pwl(0 0 {tdown} 0 {tdown + 2n} {vdd * 1m} {tup} {vdd * 1m} {tup + 2n} 0)
idim1 0 dim1 pwl(0 0 {tdown} 0 {tdown + 2n} {vdd * 1m} {tup} {vdd * 1m} {tup + 2n} 0)
idim0 dim0 0 pwl(0 0 {tdown} 0 {tdown + 2n} {vdd * 1m} {tup} {vdd * 1m} {tup + 2n} 0)

* target of the code in force, read by the measurement
vtarget target 0 pwl(0 {2.0 + 0.1 * code} {tdown} {2.0 + 0.1 * code} {tdown + 2n} 2.2 {tup} 2.2 {tup + 2n} {2.0 + 0.1 * code})

.control
set start_saves = ( xdut.on xdut.ve vpos vdd_pin target )
.endc
.include benches/start.inc

.control
let on = v(xdut.on)
let ve = v(xdut.ve)
let vdd = v(vdd_pin)
let target = v(target)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vdd target
rusage all
.endc
.end
