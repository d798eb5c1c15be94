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

* gate charge: GP rises while SW falls from VBAT, then GN rises at SW = 0
XQG vb 0 swq gpq gnq power_stage
VGP gp_src 0 pwl(0 0 10n 0 12n {vbat})
RGP gp_src gpq 2
VGN gn_src 0 pwl(0 0 60n 0 62n {vbat})
RGN gn_src gnq 2
VSW sw_src 0 pwl(0 {vbat} 10n {vbat} 14n 0)
RSW sw_src swq 0.1

.save v(vb) v(swp) v(swn) v(gpp) v(gnn) i(VGP) i(VGN)
.option method=gear

.control
tran 0.05n 110n
meas tran vb_on find v(vb) at=105n
meas tran vswp_on find v(swp) at=105n
meas tran vswn_on find v(swn) at=105n
let ron_p = (vb_on - vswp_on) / 0.1
let ron_n = vswn_on / 0.1
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
meas tran qp_c integ i(VGP) from=9n to=55n
meas tran qn_c integ i(VGN) from=59n to=105n
meas tran vbat_level find v(vb) at=1n
let qg = -(qp_c + qn_c) * vbat_level * 1e9
echo "qg_nj = $&qg"
.endc
.end
