* steady-state run: precharged output and VE, the measured nodes written for the measurement
* Start VPOS above its code by the charge that the load takes before the first set
* (tfirst), so that the loop starts near its working point.
.param vstart = {2.0 + 0.1 * code + iload * tfirst / 10u}
.ic v(vpos)={vstart} v(vcap)={vstart} v(xdut.ve)={ve0}
.option method=gear trtol=1
* The step limit keeps ngspice from setting the standard-cell flops without a clock edge.
.tran 1n {tstop}
.control
save xdut.on xdut.ve vpos vcap vbat_pin vibat#branch vdd_pin vivdd#branch viload#branch vnom
run
let on = v(xdut.on)
let ve = v(xdut.ve)
let vbat = v(vbat_pin)
let ibat = i(vibat)
let vdd = v(vdd_pin)
let ivdd = i(vivdd)
let iload = i(viload)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vcap vbat ibat vdd ivdd iload vnom
.endc
