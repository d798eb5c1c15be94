zcd_trip

* battery and core rail
VBAT bat 0 {vbat}
RBAT bat vb 0.15
CBAT vb cbat_esr 10u
RBAT_ESR cbat_esr 0 10m
VDD vdd_src 0 {vdd}
RVDD vdd_src vdd 1
CVDD vdd 0 100n
IBIAS vdd ib 5u

* one 400 ns high-side pulse
VHS hs_src 0 pwl(0 0 20n 0 22n {vdd} 420n {vdd} 422n 0)
RHS hs_src hs 1k

* logic stand-in: LS follows the end of HS and drops for good once ZC is seen
BSEEN 0 zc_seen i = (v(zc) > {vdd/2}) ? 1m : 0
CSEEN zc_seen 0 1p
BLS ls_src 0 v = (time > 420n && v(zc_seen) < {vdd/2}) ? {vdd} : 0
RLS ls_src ls 1k
CLS ls 0 1p

XDRV vb 0 vdd 0 hs ls gp gn lson driver
XPWR vb 0 sw gp gn power_stage
XZCD vdd 0 sw 0 lson zc ib zcd
CZC zc 0 20f

* inductor with core loss, output capacitor precharged to VPOS
VIL sw sw_l 0
LOUT sw_l lx 4.7u
RCORE sw_l lx 590
RDCR lx vpos 0.2
RCOUT_ESR vpos cout_int 10m
COUT cout_int 0 10u
.ic v(vpos)=2.5 v(cout_int)=2.5 v(lx)=2.5 v(zc_seen)=0

.save v(gn) v(zc) v(vb) v(sw) i(VIL)
.option method=gear

.control
tran 0.1n 900n
meas tran vb_lvl find v(vb) at=10n
let mid = vb_lvl * 0.5
let il = i(VIL)
meas tran t_gn_off when v(gn)=$&mid fall=1
meas tran il_off find il at=t_gn_off
meas tran t_zc when v(zc)=0.9 rise=1
meas tran il_zc find il at=t_zc
let trip_ma = abs(il_off) * 1e3
let trip_signed_ma = il_off * 1e3
let zc_signed_ma = il_zc * 1e3
let delay_ns = (t_gn_off - t_zc) * 1e9
echo "trip_ma = $&trip_ma"
echo "trip_signed_ma = $&trip_signed_ma"
echo "zc_signed_ma = $&zc_signed_ma"
echo "delay_ns = $&delay_ns"
.endc
.end
