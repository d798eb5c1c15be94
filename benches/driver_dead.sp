driver_dead

* battery and core rail
VBAT bat 0 {vbat}
RBAT bat vb 0.15
CBAT vb cbat_esr 10u
RBAT_ESR cbat_esr 0 10m
VDD vdd_src 0 {vdd}
RVDD vdd_src vdd 1
CVDD vdd 0 100n

* driver supply sensed on its own
VIQ vb vb_drv 0

* complementary requests: HS for 400 ns, LS for 175 ns, then HS again
VHS hs_src 0 pwl(0 0 20n 0 22n {vdd} 420n {vdd} 422n 0 595n 0 597n {vdd} 700n {vdd} 702n 0)
RHS hs_src hs 1k
VLS ls_src 0 pwl(0 0 420n 0 422n {vdd} 595n {vdd} 597n 0)
RLS ls_src ls 1k

XDRV vb_drv 0 vdd 0 hs ls gp gn lson driver
XPWR vb 0 sw gp gn power_stage

* inductor with core loss, output capacitor precharged to VPOS
LOUT sw lx 4.7u
RCORE sw lx 590
RDCR lx vpos 0.2
RCOUT_ESR vpos cout_int 10m
COUT cout_int 0 10u
CLSON lson 0 20f
.ic v(vpos)=2.5 v(cout_int)=2.5 v(lx)=2.5 v(sw)=2.5

* gate charge reservoir at its working level, as after the first cycles of a run
.ic v(xdrv.res)={0.44*vbat}

.save v(gp) v(gn) v(vb) i(VIQ) v(sw) v(lson)
.option method=gear

.control
tran 0.1n 1.3u
meas tran vb_lvl find v(vb) at=10n
let lo = vb_lvl * 0.1
let mid = vb_lvl * 0.5
let hi = vb_lvl * 0.9

meas tran t_gp_rise when v(gp)=$&mid rise=1
meas tran t_gn_rise when v(gn)=$&mid rise=1
meas tran t_gn_fall when v(gn)=$&mid fall=1
meas tran t_gp_fall2 when v(gp)=$&mid fall=2
let dead_pn = (t_gn_rise - t_gp_rise) * 1e9
let dead_np = (t_gp_fall2 - t_gn_fall) * 1e9

meas tran gp_r trig v(gp) val=$&lo rise=1 targ v(gp) val=$&hi rise=1
meas tran gp_f trig v(gp) val=$&hi fall=2 targ v(gp) val=$&lo fall=2
meas tran gn_r trig v(gn) val=$&lo rise=1 targ v(gn) val=$&hi rise=1
meas tran gn_f trig v(gn) val=$&hi fall=1 targ v(gn) val=$&lo fall=1
let edge_gp = gp_r * 1e9
if gp_f > gp_r
  let edge_gp = gp_f * 1e9
end
let edge_gn = gn_r * 1e9
if gn_f > gn_r
  let edge_gn = gn_f * 1e9
end

meas tran t_lson when v(lson)=0.9 rise=1
let lson_lag = (t_lson - t_gn_rise) * 1e9
meas tran iq avg i(VIQ) from=1.2u to=1.3u
let iq_na = abs(iq) * 1e9

echo "dead_pn_ns = $&dead_pn"
echo "dead_np_ns = $&dead_np"
echo "edge_gp_ns = $&edge_gp"
echo "edge_gn_ns = $&edge_gn"
echo "lson_lag_ns = $&lson_lag"
echo "iq_na = $&iq_na"
.endc
.end
