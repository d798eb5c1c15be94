vco_law
* the logic block, for its flip-flop as the load
.include cells/spwm_logic.sp

* core rail, sensed at the VCO pin
VDD vdd_src 0 {vdd}
RVDD vdd_src vdd 1
CVDD vdd 0 100n
VIQ vdd vdd_vco 0
IBIAS vdd ib 5u

* battery on a dummy load
VBAT bat 0 {vbat}
RBAT bat 0 10k

* inputs
VVC0 vc0_src 0 0.2
RVC0 vc0_src vc0 1k
VVE ve_src 0 0.28
RVE ve_src ve 1k
VEN en_src 0 pwl(0 0 100n 0 102n {vdd})
REN en_src en 1k

XVCO vdd_vco 0 ve vc0 en ckv ib vco

* flip-flop clock pin and wire
CCKV ckv 0 22f
XFF vdd 0 ckv 0 vdd vdd ff_q ff_qn spwm_dff

.save v(vdd) v(ckv) i(VIQ)
.option method=gear

.control
* stopped point: count rising edges
alter vve dc = 0.28
tran 2n 8u
meas tran vd find v(vdd) at=1u
let mid = 0.5 * vd
let lo = 0.1 * vd
let top = 0.9 * vd
set mid = "$&mid"
set lo = "$&lo"
set top = "$&top"
let hi = v(ckv) gt mid
let n = length(hi)
let rises = mean(hi[1,n-1] gt hi[0,n-2]) * (n - 1)
let f_stop = 0
if rises > 1
  let f_stop = rises / 7.9e-3
end
echo "f_stop_khz = $&f_stop"

* slowest running point, with the CKV edges
alter vve dc = 0.38
tran 0.2n 16u
meas tran ta when v(ckv)=$mid rise=2
meas tran tb when v(ckv)=$mid rise=3
let f180 = 1e-3 / (tb - ta)
meas tran rise_lo when v(ckv)=$lo rise=2
meas tran rise_hi when v(ckv)=$top rise=2
meas tran fall_hi when v(ckv)=$top fall=2
meas tran fall_lo when v(ckv)=$lo fall=2
let ckv_rise_ns = (rise_hi - rise_lo) * 1e9
let ckv_fall_ns = (fall_lo - fall_hi) * 1e9
let ckv_edge_ns = max(ckv_rise_ns, ckv_fall_ns)
echo "f180_khz = $&f180"
echo "ckv_rise_ns = $&ckv_rise_ns"
echo "ckv_fall_ns = $&ckv_fall_ns"
echo "ckv_edge_ns = $&ckv_edge_ns"

alter vve dc = 0.43
tran 1n 9u
meas tran ta when v(ckv)=$mid rise=2
meas tran tb when v(ckv)=$mid rise=4
let f230 = 2e-3 / (tb - ta)
echo "f230_khz = $&f230"

alter vve dc = 0.46
tran 1n 6u
meas tran ta when v(ckv)=$mid rise=2
meas tran tb when v(ckv)=$mid rise=5
let f260 = 3e-3 / (tb - ta)
meas tran iq avg i(VIQ) from=$&ta to=$&tb
let iq_ua = abs(iq) * 1e6
echo "f260_khz = $&f260"
echo "iq_ua = $&iq_ua"

alter vve dc = 0.50
tran 1n 5u
meas tran ta when v(ckv)=$mid rise=2
meas tran tb when v(ckv)=$mid rise=6
let f300 = 4e-3 / (tb - ta)
echo "f300_khz = $&f300"
.endc
.end
