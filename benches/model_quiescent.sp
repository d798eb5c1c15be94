model controller supply currents, VPOS held above target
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

.option method=gear
.control
save vibat#branch vivdd#branch xdut.on
tran 20n 6u
meas tran ibat_avg avg i(vibat) from=3u to=6u
meas tran ivdd_avg avg i(vivdd) from=3u to=6u
meas tran on_max max v(xdut.on) from=3u to=6u
echo "iq_vbat_a = $&ibat_avg"
echo "iq_vdd_a = $&ivdd_avg"
echo "iq_on_max_v = $&on_max"
.endc
.end
