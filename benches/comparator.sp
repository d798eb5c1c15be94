current comparator trip
* supplies and bias
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}
IB vdd ib 5u

* error voltage through the error amplifier output resistance
VVE vesrc 0 0.45
RE vesrc ve 1k

* power PMOS off, SW resting at the output level
VGP gp 0 {vbat}
VSW swsrc 0 2.5
RSW swsrc sw 1k

* sensed current plus ramp into the Rs node, 0.56 mA/us for 0.56 V/us at VC with Rs of 1.0 kohm
* The sense amplifier is idle here; its settling is measured in the sense_loop bench.
* The ramp and the runs last 1.4 us because the 0.65 V trip comes near 0.98 us at ff_hot, where Rs is lowest.
IVC 0 vc pwl(0 0 50n 0 1.45u 784u)

XDUT vbat vdd 0 sw gp ve vc vc0 cmp ib isense_core
CCMP cmp 0 22f

.save v(vdd) v(vc) v(ve) v(cmp)
.control

* trip at VE = 0.25 V
alter vve dc=0.25
tran 0.5n 1.4u
let hv = 0.5*v(vdd)[0]
meas tran tin when v(vc)=v(ve) rise=1
meas tran tout when v(cmp)=$&hv rise=1
meas tran vctrip find v(vc) at=tout
meas tran vetrip find v(ve) at=tout
let delay = (tout - tin)*1e9
let err = abs(vctrip - vetrip)*1e3
set delay1 = $&delay
set err1 = $&err
echo "delay_ve1 = $&delay"
echo "error_ve1 = $&err"

* trip at VE = 0.45 V
alter vve dc=0.45
tran 0.5n 1.4u
let hv = 0.5*v(vdd)[0]
meas tran tin when v(vc)=v(ve) rise=1
meas tran tout when v(cmp)=$&hv rise=1
meas tran vctrip find v(vc) at=tout
meas tran vetrip find v(ve) at=tout
let delay = (tout - tin)*1e9
let err = abs(vctrip - vetrip)*1e3
set delay2 = $&delay
set err2 = $&err
let offset = (vctrip - vetrip)*1e3
echo "delay_ve2 = $&delay"
echo "error_ve2 = $&err"
echo "trip_offset_mv = $&offset"

* trip at VE = 0.65 V
alter vve dc=0.65
tran 0.5n 1.4u
let hv = 0.5*v(vdd)[0]
meas tran tin when v(vc)=v(ve) rise=1
meas tran tout when v(cmp)=$&hv rise=1
meas tran vctrip find v(vc) at=tout
meas tran vetrip find v(ve) at=tout
let delay = (tout - tin)*1e9
let err = abs(vctrip - vetrip)*1e3
set delay3 = $&delay
set err3 = $&err
echo "delay_ve3 = $&delay"
echo "error_ve3 = $&err"

* worst case over the three levels
compose delays values $delay1 $delay2 $delay3
compose errors values $err1 $err2 $err3
let delay_ns = vecmax(delays)
let trip_error_mv = vecmax(errors)
echo "delay_ns = $&delay_ns"
echo "trip_error_mv = $&trip_error_mv"
.endc
.end
