startup bias, bias_ok and VCO on a VDD ramp
* the logic block, for its flip-flop as the load
.include cells/spwm_logic.sp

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

* Run the VCO from ib_vco at the 50 mA point, VE - VC0 = 0.30 V
* EN is held high, so the VCO starts with bias_ok as it does through the logic.
Vvc0 vc0_src 0 0.2
Rvc0 vc0_src vc0 1k
Vve ve_src 0 0.5
Rve ve_src ve 1k
Xvco vdd 0 ve vc0 bias_ok ckv ib_vco vco

* Load bias_ok with a logic input and wire
Cok bias_ok 0 25f

* Load CKV with a flip-flop clock pin and wire
Cckv ckv 0 22f
Xff vdd 0 ckv 0 vdd vdd ff_q ff_qn spwm_dff

.option method=gear
.control
save v(vdd) v(bias_ok) v(ckv) i(Vmeter)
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

* Count CKV edges before bias_ok, which must be none
let ckv_high = v(ckv) gt vhalf
let n = length(ckv_high)
let early = (ckv_high[1,n-1] gt ckv_high[0,n-2]) * (time[1,n-1] lt tok)
let ckv_early_edges = mean(early) * (n - 1)

* Time the first CKV edge from bias_ok and the rate that follows
meas tran tck1 when v(ckv)=$&vhalf td=$&tok rise=1
meas tran tck2 when v(ckv)=$&vhalf td=$&tok rise=2
meas tran tck4 when v(ckv)=$&vhalf td=$&tok rise=4
let ckv_start_us = (tck1 - tok) * 1e6
let ckv_start_khz = 2e-3 / (tck4 - tck2)

echo "bias_settle_us = $&bias_settle_us"
echo "bias_ok_us = $&bias_ok_us"
echo "ib_ua = $&ib_ua"
echo "ckv_early_edges = $&ckv_early_edges"
echo "ckv_start_us = $&ckv_start_us"
echo "ckv_start_khz = $&ckv_start_khz"
.endc
.end
