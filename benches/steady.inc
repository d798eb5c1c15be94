* steady-state run: precharged output and VE, the measured nodes written for the measurement
.ic v(vpos)={2.0 + 0.1 * code} v(vcap)={2.0 + 0.1 * code} v(xdut.ve)={ve0}
.option method=gear trtol=1
.tran 5n {tstop}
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
