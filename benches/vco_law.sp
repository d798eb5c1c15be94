vco_law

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

.save v(ckv) i(VIQ)
.option method=gear

.control
* stopped point: count rising edges
alter vve dc = 0.28
tran 2n 8u
let hi = v(ckv) gt 0.9
let n = length(hi)
let rises = mean(hi[1,n-1] gt hi[0,n-2]) * (n - 1)
let f_stop = 0
if rises > 1
  let f_stop = rises / 7.9e-3
end
echo "f_stop_khz = $&f_stop"

alter vve dc = 0.38
tran 2n 12u
meas tran ta when v(ckv)=0.9 rise=2
meas tran tb when v(ckv)=0.9 rise=3
let f180 = 1e-3 / (tb - ta)
echo "f180_khz = $&f180"

alter vve dc = 0.43
tran 1n 6u
meas tran ta when v(ckv)=0.9 rise=2
meas tran tb when v(ckv)=0.9 rise=4
let f230 = 2e-3 / (tb - ta)
echo "f230_khz = $&f230"

alter vve dc = 0.46
tran 1n 6u
meas tran ta when v(ckv)=0.9 rise=2
meas tran tb when v(ckv)=0.9 rise=5
let f260 = 3e-3 / (tb - ta)
meas tran iq avg i(VIQ) from=ta to=tb
let iq_ua = abs(iq) * 1e6
meas tran edge_r trig v(ckv) val=0.18 rise=3 targ v(ckv) val=1.62 rise=3
let edge_ns = edge_r * 1e9
echo "f260_khz = $&f260"
echo "iq_ua = $&iq_ua"
echo "edge_ns = $&edge_ns"

alter vve dc = 0.50
tran 1n 5u
meas tran ta when v(ckv)=0.9 rise=2
meas tran tb when v(ckv)=0.9 rise=6
let f300 = 4e-3 / (tb - ta)
echo "f300_khz = $&f300"
.endc
.end
