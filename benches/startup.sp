startup bias current and bias_ok on a VDD ramp

* Ramp the core rail from 0 in 10 us through the pin network
Vdd vdd_src 0 PWL(0 0 1u 0 11u {vdd})
Rdd vdd_src vdd 1
Cdd vdd 0 100n

* Park the battery on a dummy load
Vbat vbat 0 {vbat}
Rbat vbat 0 100k

Xbias vdd 0 ib_ea ib_sense ib_ramp ib_blank ib_vco ib_zcd bias_ok bias

* Sink each output in a consumer diode, ib_ea through the ammeter
Vmeter ib_ea ea_in 0
Xd0 ea_in ea_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd1 ib_sense ib_sense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2 ib_ramp ib_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd3 ib_blank ib_blank 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd5 ib_zcd ib_zcd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stand in for the VCO input
Xd4 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load bias_ok with a logic input and wire
Cok bias_ok 0 25f

.option method=gear
.control
save v(vdd) v(bias_ok) i(Vmeter)
tran 10n 40u

* Find the 90 % point of VDD
meas tran vfinal find v(vdd) at=39.9u
let v90 = 0.9 * vfinal
let vhalf = 0.5 * vfinal
meas tran t90 when v(vdd)=$&v90 rise=1

* Find the last time the current sat outside 5 % of its final value
let ib = i(Vmeter)
meas tran ifinal find i(Vmeter) at=39.9u
let outside = abs(ib - ifinal) gt 0.05 * abs(ifinal)
let tlast = vecmax(time * outside)
let settle = tlast - t90
if settle < 0
  let settle = 0
end
let bias_settle_us = settle * 1e6

meas tran tok when v(bias_ok)=$&vhalf rise=1
let bias_ok_us = (tok - t90) * 1e6
let ib_ua = ifinal * 1e6

echo "bias_settle_us = $&bias_settle_us"
echo "bias_ok_us = $&bias_ok_us"
echo "ib_ua = $&ib_ua"
.endc
.end
