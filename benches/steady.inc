* steady-state run: precharged output and VE, the measured nodes written for the measurement
* Start VPOS at its settled level (dvpos from the code) plus the charge that the load takes before the first set
* (tfirst), so that the loop starts near its working point.
.param vstart = {2.0 + 0.1 * code + dvpos + iload * tfirst / 10u}
.ic v(vpos)={vstart} v(vcap)={vstart} v(xdut.ve)={ve0}

* The 0.5 ns step limit keeps the selector flops honest. In longer steps,
* Newton's method settled the flop on CKV in its other state while the VCO
* restore stage crossed its threshold, and the truncation error check,
* blind to the cells' inner charges, accepted the step.
.option method=gear
.tran 0.5n {tstop}

.control
save xdut.on xdut.ve vpos vcap vbat_pin vibat#branch vdd_pin vivdd#branch viload#branch vnom
save clk xdut.ckv xdut.xlogic.q_clk xdut.xlogic.q_vco xdut.xlogic.clear_b
run
let on = v(xdut.on)
let ve = v(xdut.ve)
let vbat = v(vbat_pin)
let ibat = i(vibat)
let vdd = v(vdd_pin)
let ivdd = i(vivdd)
let iload = i(viload)
let ckv = v(xdut.ckv)
let q_clk = v(xdut.xlogic.q_clk)
let q_vco = v(xdut.xlogic.q_vco)
let clear_b = v(xdut.xlogic.clear_b)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vcap vbat ibat vdd ivdd iload vnom clk ckv q_clk q_vco clear_b
rusage all
.endc
