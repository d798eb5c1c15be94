power_ron

* battery
VBAT bat 0 {vbat}
RBAT bat vb 0.15

* core rail and the driver's requests
VDD vdd_pin 0 {vdd}
VON vdd_pin hs_req 0
VOFF off_req 0 0

* on-resistance, each switch carrying 100 mA with its gate driven by the driver
XDRV_P vb 0 vdd_pin 0 hs_req off_req gpp gnp lsonp driver
XON_P vb 0 swp gpp gnp power_stage
IP swp 0 100m
XDRV_N vb 0 vdd_pin 0 off_req hs_req gpn gnn lsonn driver
XON_N vb 0 swn gpn gnn power_stage
IN 0 swn 100m

* gate energy through the driver, at 1 MHz with 60 % duty
* The driver has its own supply pin, so qg_nj is everything it draws from VBAT in one cycle: both
* edges of both gates, the reservoir losses, the level shifters and the static current. A 100 mA
* sink at SW makes SW fall as GP rises and rise again as GP falls, as in a buck cycle.
VQD vb vb_drv 0
VHSQ hs_q 0 pulse(0 {vdd} 200n 1n 1n 599n 1u)
VLSQ ls_q 0 pulse({vdd} 0 200n 1n 1n 599n 1u)
XDRV_Q vb_drv 0 vdd_pin 0 hs_q ls_q gpq gnq lsonq driver
XQG vb 0 swq gpq gnq power_stage
ISW swq 0 100m

* start RES near its working level
.ic v(xdrv_q.res)={0.44*vbat}
.save v(vb) v(swp) v(swn) v(gpp) v(gnn) i(VQD) v(xdrv_q.res)
.option method=gear

.control
tran 0.05n 8.2u 0 0.2n
meas tran vb_on find v(vb) at=105n
meas tran vswp_on find v(swp) at=105n
meas tran vswn_on find v(swn) at=105n
let ron_p = (vb_on - vswp_on) / 0.1
let ron_n = vswn_on / 0.1
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"

* Count the last four cycles. The energy RES lost over them is added back with 250 pF, more than
* the reservoir has at any corner, so a reservoir still settling can only raise qg_nj.
let p_drv = v(vb) * i(VQD)
meas tran e_drv integ p_drv from=4.1u to=8.1u
meas tran res_start find v(xdrv_q.res) at=4.1u
meas tran res_end find v(xdrv_q.res) at=8.1u
let e_res = 0.5 * 250p * (res_start^2 - res_end^2)
if e_res < 0
  let e_res = 0
end
let qg = (e_drv + e_res) / 4 * 1e9
let res_drift_mv = (res_end - res_start) * 1e3
echo "res_drift_mv = $&res_drift_mv"
echo "qg_nj = $&qg"
.endc
.end
