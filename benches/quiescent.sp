akispwm quiescent current, VPOS held above target
.param code = 5
.param iload = 0
.param force = 0
.param en_start = 1
.param en_time = 1u
.include benches/board.inc

* hold VPOS 5 % above target so that no pulse issues
vhold hold 0 {1.05 * (2.0 + 0.1 * code)}
rhold hold vpos 1

.ic v(vpos)={1.05 * (2.0 + 0.1 * code)} v(vcap)={1.05 * (2.0 + 0.1 * code)} v(xdut.ve)=0.19
* limit the step for the selector flops, as in the steady-state benches
.option method=gear
.tran 20n 30u
.control
save vibat#branch vivdd#branch xdut.on
run
let ibat = i(vibat)
let ivdd = i(vivdd)
let on = v(xdut.on)
set wr_singlescale
set wr_vecnames
wrdata waves.txt ibat ivdd on
meas tran on_max max on from=10u to=30u
echo "on_max_v = $&on_max"
.endc
.end
