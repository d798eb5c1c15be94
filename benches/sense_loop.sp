sense amplifier loop
* supplies and bias
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}
IB vdd ib 5u
VE vesrc 0 0.45
RE vesrc ve 1k
VGP gpsrc 0 pulse(0 0 0 3n 3n 1u 2u)
RGP gpsrc gp 1

* power PMOS stand-in
XPWR vbat gp sw vbat sky130_fd_pr__pfet_g5v0d10v5 w=13600 nf=1360 l=0.5 ad=1972 as=1972 pd=13994 ps=13994

* inductor current as a sink on SW
IL sw 0 130m

XDUT vbat vdd 0 sw gp ve vc vc0 cmp ib isense_core
CCMP cmp 0 22f

* test current into the sense-FET drain, and an AC ground for the amplifier output
IT 0 xdut.d dc 0 ac 1
CKILL xdut.n2 nk 1
RKILL nk 0 1e15

* inductor from the output level for the turn-on transient, opened for the DC and AC runs
* CSW stands for the power NMOS drain.
VIL sw swl 0
CSW sw 0 30p
L1 swl lx 4.7u
RDCR lx vpos 1e9
VPOS vpos 0 2.5

.save v(vbat) v(vc) v(vc0) v(xdut.d) v(gp) i(vil)
.control
* operating points at 130 mA and 50 mA
op
let vc130 = v(vc)
let vc0_v = v(vc0)
set vc130 = $&vc130
set vc0_v = $&vc0_v
let vbat_v = v(vbat)
set vbat_v = $&vbat_v
alter il dc=50m
op
let vc50 = v(vc)
set vc50 = $&vc50

* closed-loop impedance at the drain at 130 mA
alter il dc=130m
ac dec 20 1k 2g
let zcl = v(xdut.d)
set closed = $curplot

* repeat with the amplifier output held at AC ground
alter rkill = 1e-3
ac dec 20 1k 2g
let zol = v(xdut.d)
alter rkill = 1e15
alter ckill = 1e-18

* loop gain from the two impedances
let tloop = zol/{$closed}.zcl - 1
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac fc when tmag=1 fall=1
meas ac phc find tph when tmag=1 fall=1
let pm_deg = 180 + phc
let loop_gain_db = db(tmag[0])
let crossover_mhz = fc/1e6
set pm_deg = $&pm_deg
set loop_gain_db = $&loop_gain_db
set crossover_mhz = $&crossover_mhz

* turn-on from idle, load sink off, PMOS switched on at 100 ns
alter il dc=0
alter rdcr = 0.2
alter @vgp[pulse] = [ $vbat_v 0 100n 3n 3n 1u 2u ]
tran 0.5n 400n

* settling to within 5 mV of the final error, counted from the gate edge
let gain = ($vc130 - $vc50)/0.08
let verr = v(vc) - v(vc0) - gain*i(vil)
let ghalf = 0.5*$vbat_v
meas tran tgp when v(gp)=$&ghalf fall=1
meas tran verr_end find verr at=400n
let vdev = abs(verr - verr_end)
meas tran vdev_max max vdev from=$&tgp
let settle_ns = 0
if vdev_max > 5m
  meas tran tsettle when vdev=5m fall=last
  let settle_ns = (tsettle - tgp)*1e9
end
let sense_error_mv = abs(verr_end)*1e3

let sense_gain_v_per_a = gain
echo "sense_gain_v_per_a = $&sense_gain_v_per_a"
echo "vc0_v = $vc0_v"
echo "pm_deg = $pm_deg"
echo "loop_gain_db = $loop_gain_db"
echo "crossover_mhz = $crossover_mhz"
echo "settle_ns = $&settle_ns"
echo "sense_error_mv = $&sense_error_mv"
.endc
.end
